Drawn pump core
===============

The pump core is drawn by ``layout/pumpcore.py`` with the KLayout Python module from the layers of sky130A, and written to ``build/gds/pumpcore.gds`` with the top cell ``pumpcore`` (``make layout``). One side is drawn once, in the cell ``pumpside``, and placed twice: side a as drawn, left of the centre line, and side b mirrored about it. Port and probe labels are placed in the top cell. ``layout/snapshot.py`` renders the picture below from the GDS (``make snapshot``).

.. figure:: pumpcore_layout.png
   :width: 100%

   The drawn core, side a on the left. The hatched squares are the flying capacitors, each inside its substrate tap ring.

Sizes from the schematic
------------------------

Every size is read from the subcircuit ``pumpcore`` in ``spice/pumpcore.spice`` when the layout is drawn: W, L and nf of each transistor and W and L of each MiM capacitor. A size is therefore changed in the schematic alone, and the next ``make layout`` draws it. The script stops with a message that names the device, and writes no GDS, when

- a device that the layout draws is missing, or a device or element that it does not draw appears,
- a line cannot be read (a value that is not a number, a missing W or L, a wrong number of terminals, or a parameter such as m that the layout cannot draw),
- a device of side b differs from its side a counterpart, because side b is the mirror image of side a,
- the width of one finger or the length is off the 5 nm grid,
- the stated ad, as, pd or ps differs from the drawn diffusion strips by more than 0.2% or 0.005, whichever is larger.

Each finger has a strip of diffusion 0.29 um wide on either side of its gate, and the strips alternate between the two terminals. The schematic's source takes the strips at both ends, which for an even nf is one strip more than the drain has. A strip has an area of 0.29 um times W/nf and a perimeter of 2 (0.29 um + W/nf), the convention of the schematic's figures. In the schematic, drv, the restored gates and the fly terminal of the ground switch are drains, so they take the smaller share.

The script was tried with the p-well and n-well switches at 48 um in six fingers and with the ground-switch gate restorer at 16 um in two fingers and in four. DRC and LVS of ``signoff/pumpcore.toml`` passed in both cases (runs build/work/pc_wide2 and build/work/pc_wide4), and the schematic was returned to its sizes.

Floorplan
---------

Coordinates are given in um, with x = 0 on the centre line and y = 0 at the lower edge of the flying capacitors. The core is 278.9 um wide and 102.4 um high.

Each 100 um square flying capacitor is placed on the outside of its side, with its capm from x = -138.29 to -38.29 on side a. The devices of that side fill the 38.3 um between the plate and the centre line in two columns. The first column starts 1.5 um from the capm's edge and contains, from the top:

- the output switch with its p-well switches and restorer in their isolated p-well (y = 78.0 to 97.5),
- the ground switch with its n-well switches, restorer and the two parks in their own n-well (y = 52.4 to 73.4),
- the final stage that drives drv (y = 2.0 to 18.6).

The two parks sit in a second row above the ground switch's n-well switches, inside the same n-well, which steps up only over them so that it adds as little capacitance to vss as it can: the fly park at x = -28.37 to -25.26 and the gate park at x = -24.26 to -23.18, y = 69.43 to 71.43 on side a. Each park's gate pad and vss bus reach the vss strap through one narrow metal1 strap, the fly park's drain joins the fly stack in metal4 and the gate park's drain joins the gate line in metal3. The ground-switch well was moved down 4.4 um into free space, so the core's outline did not change.

The second column holds each switch's boost capacitor level with that switch's gate, and beside the capacitor the two inverters of its boost driver, pfets above nfets. The vss and vdd rails run the full height on the centre line, where the rails of the two sides join. The columns follow the sizes of the schematic, so wider devices widen their rows and move the second column and the centre rails away from the plate.

Nothing but the capacitor is drawn under a flying-capacitor plate. The nodes fly and drv swing every window, and each picofarad on them costs about 3.7 points of efficiency at ff_hot. Metal or diffusion under a plate would couple to it far more than the 0.14 pF that the bare bottom plate has to the substrate.

Flying nodes
------------

The top plate (metal4, fly) is continued past the plate's edge by metal4 tabs, two into each switch well. One lands on the big switch's fly bus, which is stacked from metal1 to metal4 over its whole length. The other lands on a stack over the short metal1 lane that joins the fly terminals of the two well switches and the restorer. The longest tab is about 12 um. Side b is the mirror image of the same cell, so its fly routing is identical and extraction gives the same capacitances on both sides.

The bottom plate (metal3, drv) is continued as a 2 um wide, 12 um long metal3 strap over the drv buses of the final-stage pfet and nfet, which are stacked up to metal3.

The four devices that carry the transfer current (the final-stage pfet and nfet, the output switch and the ground switch) have 2 um metal1 buses with a 2 um metal2 strap on each. The output switch's vneg strap continues in metal2 to the vneg port at the top edge, and the ground switch's vss strap rises into a vss channel that runs between the two switch wells to the centre rail.

Gates and drivers
-----------------

Each switch gate is taken in metal3 from its gate pad to a joint just outside the well, where the restorer's drain arrives in metal2, and from the joint in metal4 to the top plate of the boost capacitor. The joint keeps 1.6 um from the boost capm, because unrelated metal3 must keep 1.34 um from capm. The driver's output reaches the bottom plate in metal3. The driver inputs run in metal2 to the top edge (gta_in) and to the bottom edge (gga_in). Where gga_in crosses the final stage's vss strap, that strap continues in metal1 alone.

Wells and taps
--------------

The output switch's p-well (pw) sits on deep n-well inside an n-well ring tied to vdd, with a p+ tap ring as its own tap. Its devices keep 0.9 um from the tap ring and 1.0 um from each other, because Magic builds the isolated p-well from the diffusions and leaves a device that stands farther off on an island of its own. The ground switch's n-well (nw) has its own n+ ring and keeps 5.0 um from the deep n-well, against the 4.5 um of nwell.7. The final-stage pfet and the driver pfets sit in vdd n-wells with n+ rings, and every nfet outside the isolated well sits in a p+ ring on vss.

Each flying plate is surrounded by a substrate tap ring on vss: a 0.41 um p+ tap with its contacts, li and metal1, 0.5 um outside the metal3 of the bottom plate. Its top and bottom strips continue in metal1 along the edges of the core to the vss rail. The bottom plate swings from vss to vdd every window through its capacitance to the substrate, and the ring takes that current next to the plate instead of through 100 um of substrate. The ring's metal1 adds about 14 fF to drv through the fringe of the plate's edge (extracted, the layout with the ring in build/work/pc against the same layout without it in build/work/variants/noring).

The core has one vss. Every substrate tap is on vss: the p+ rings, the two plate rings, a tap under the vss channel between the two switch wells, and a tap under the centre rail.

Ports
-----

Every port is labelled with a pin shape on metal in the top cell. The pins are 0.5 um tall and end on the top edge (y = 101.05) or the bottom edge (y = -1.05), the outer edges of the plate rings. x is the centre of the pin.

.. list-table::
   :header-rows: 1

   * - Port
     - Metal
     - Edge
     - x (um)
     - Pin width (um)
   * - vneg_a, vneg_b
     - metal2
     - top
     - -31.46, 31.46
     - 4.59
   * - gta_in, gtb_in
     - metal2
     - top
     - -7.92, 7.92
     - 0.4
   * - vdd
     - metal3
     - top
     - 0
     - 4.0
   * - pha_in, phb_in
     - metal2
     - bottom
     - -35.70, 35.70
     - 0.4
   * - gga_in, ggb_in
     - metal2
     - bottom
     - -7.92, 7.92
     - 0.4
   * - vss
     - metal2
     - bottom
     - 0
     - 4.0

Probe labels
------------

The internal nets fly, drv, mo and ng of each side carry a text label with no pin shape in the top cell, so that a testbench can probe them on the extracted netlist even when LVS fails. They do not become ports.

.. list-table::
   :header-rows: 1

   * - Label
     - Metal
     - Place
     - x, y (um)
   * - fly_a, fly_b
     - metal4
     - stack over the fly lane in the output-switch well
     - -27.36 and 27.36, 91.21
   * - drv_a, drv_b
     - metal3
     - drv strap
     - -32.85 and 32.85, 3.89
   * - mo_a, mo_b
     - metal3
     - output-switch gate line
     - -27.00 and 27.00, 93.26
   * - ng_a, ng_b
     - metal3
     - ground-switch gate line
     - -28.25 and 28.25, 66.23

Extracted figures
-----------------

The figures below are from the extracted layout of commit 1251dee. The area, the wiring capacitance, the DRC result and the LVS match are those of the run of ``signoff/pumpcore.toml`` in build/w/pc, which gave SIGNOFF PASS: DRC found no violation in the KLayout deck or in Magic's full rules, and LVS matched every device and the 10 ports. The capacitances of single nets were read from the netlist of the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - pumpcore.area_um2
     - 28,548 um2
   * - pumpcore.wiring_fF
     - 2,795 fF

The capacitance of each net of side a is given below, without the capacitor between fly and drv described in the next section. Side b gives the same figures within 0.01 fF.

.. list-table::
   :header-rows: 1

   * - Net
     - To vss (fF)
     - To other nets (fF)
     - Largest to other nets (fF)
   * - fly_a
     - 43.0
     - 43.8
     - vneg_a 20.8, pw_a 8.6, nw_a 8.2
   * - drv_a
     - 160.3
     - 10.8
     - vdd 8.0, pha_in 2.4
   * - pw_a
     - 0.7
     - 51.8
     - vdd 32.3, vneg_a 8.6, fly_a 8.6
   * - nw_a
     - 53.1
     - 11.8
     - fly_a 8.2, ng_a 3.3
   * - ng_a
     - 9.6
     - 14.1
     - bg_a 7.1, fly_a 3.4, nw_a 3.3

Plate overlap counted twice
---------------------------

Magic's extraction adds 845 fF between fly and drv of each side, its metal4-over-metal3 value across the whole 100 um plate. The capm plate, tied to metal4, lies between the two metals, and the MiM model already counts the capacitance of the capm area, so this capacitor counts the flying capacitance a second time. It is an error of the extraction. No figure of the core is credited with it, and every figure below that depends on the flying capacitance is given with and without it.

Every bench simulates the netlist as Magic writes it, with the two capacitors. ``make core-without-overlap`` extracts the core, writes a copy of the netlist with exactly the capacitor between fly_a and drv_a and the one between fly_b and drv_b removed (and fails if it does not find exactly one on each side), and runs the core bench at three corners on the netlist as extracted and on the copy. The configuration ``overlap/core.toml`` names the netlist, and it lies outside ``signoff/`` because CI runs every configuration there. The figures below come from its runs build/core-without-overlap/extracted and build/core-without-overlap/stripped on the layout of commit 41077f1 (core extracted, driver and clamp schematic). The run on the netlist as extracted gives the same figures as the core bench of ``signoff/negpump.toml``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - As extracted
     - Without the overlap
   * - q_phase_pc (pC)
     - tt
     - 16.09
     - 15.41
   * -
     - ss_cold
     - 13.74
     - 13.24
   * -
     - ff_hot
     - 17.66
     - 16.82
   * - c_window_pf (pF)
     - tt
     - 21.09
     - 20.32
   * -
     - ss_cold
     - 23.44
     - 22.48
   * -
     - ff_hot
     - 18.68
     - 17.82
   * - reverse_pct (%)
     - tt
     - 0.0022
     - 0.0026
   * -
     - ss_cold
     - 4.4e-9
     - 4.5e-9
   * -
     - ff_hot
     - 0.0043
     - 0.0046
   * - overhead_pct (%)
     - tt
     - 11.76
     - 12.32
   * -
     - ss_cold
     - 12.06
     - 12.55
   * -
     - ff_hot
     - 12.01
     - 12.64

Without the overlap the charge per window falls by 3.6% to 4.7% and the flying capacitance by 0.76 pF to 0.96 pF, and the core still moves 13.24 pC at ss_cold with one window on each side every 150 ns, against the 12 pC of its charge row.
