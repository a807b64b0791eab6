Drawn pump core
===============

The pump core is drawn by ``layout/pumpcore.py`` with the KLayout Python module from the layers of sky130A, and written to ``build/gds/pumpcore.gds`` with the top cell ``pumpcore`` (``make layout``). One side is drawn once, in the cell ``pumpside``, and placed twice: side a as drawn, left of the centre line, and side b mirrored about it. Port and probe labels are placed in the top cell. The device sizes are copied from ``spice/pumpcore.spice`` into the table ``SIZES`` at the head of the script, so a change of size is one edit there. ``layout/snapshot.py`` renders the picture below from the GDS (``make snapshot``).

.. figure:: pumpcore_layout.png
   :width: 100%

   The drawn core, side a on the left. The grey squares are the flying capacitors.

Floorplan
---------

Coordinates are given in um, with x = 0 on the centre line and y = 0 at the lower edge of the flying capacitors. The core is 276.9 um wide and 100.5 um high.

Each 100 um square flying capacitor is placed on the outside of its side, with its capm from x = -138.29 to -38.29 on side a. The devices of that side fill the 38.3 um between the plate and the centre line in two columns. The first column starts 1.5 um from the plate's edge and contains, from the top:

- the output switch with its p-well switches and restorer in their isolated p-well (y = 78.0 to 97.5),
- the ground switch with its n-well switches and restorer in their own n-well (y = 56.8 to 73.4),
- the final stage that drives drv (y = 2.0 to 18.6).

The second column holds each switch's boost capacitor level with that switch's gate, and beside the capacitor the two inverters of its boost driver, pfets above nfets. The vss and vdd rails run the full height on the centre line, where the rails of the two sides join.

Nothing but the capacitor is drawn under a flying-capacitor plate. The nodes fly and drv swing every window, and each picofarad on them costs about 3.7 points of efficiency at ff_hot. Metal or diffusion under a plate would couple to it far more than the 0.14 pF that the bare bottom plate has to the substrate.

Flying nodes
------------

The top plate (metal4, fly) is continued past the plate's edge by metal4 tabs, two into each switch well. One lands on the big switch's fly bus, which is stacked from metal1 to metal4 over its whole length. The other lands on a stack over the short metal1 lane that joins the fly terminals of the two well switches and the restorer. The longest tab is about 12 um. Side b is the mirror image of the same cell, so its fly routing is identical and extraction gives the same capacitances on both sides.

The bottom plate (metal3, drv) is continued as a 2 um wide, 12 um long metal3 strap over the source buses of the final-stage pfet and nfet, which are stacked up to metal3.

The four devices that carry the transfer current (the final-stage pfet and nfet, the output switch and the ground switch) have 2 um metal1 buses with a 2 um metal2 strap on each. The output switch's drain strap continues in metal2 to the vneg port at the top edge, and the ground switch's vss strap rises into a vss channel that runs between the two switch wells to the centre rail.

Gates and drivers
-----------------

Each switch gate is taken in metal3 from its gate pad to a joint just outside the well, where the restorer's drain arrives in metal2, and from the joint in metal4 to the top plate of the boost capacitor. The joint keeps 1.6 um from the boost capm, because unrelated metal3 must keep 1.34 um from capm. The driver's output reaches the bottom plate in metal3. The driver inputs run in metal2 to the top edge (gta_in) and to the bottom edge (gga_in). Where gga_in crosses the final stage's vss strap, that strap continues in metal1 alone.

Wells and taps
--------------

The output switch's p-well (pw) sits on deep n-well inside an n-well ring tied to vdd, with a p+ tap ring as its own tap. Its devices keep 0.9 um from the tap ring and 1.0 um from each other, because Magic builds the isolated p-well from the diffusions and leaves a device that stands farther off on an island of its own. The ground switch's n-well (nw) has its own n+ ring and keeps 5.0 um from the deep n-well, against the 4.5 um of nwell.7. The final-stage pfet and the driver pfets sit in vdd n-wells with n+ rings, and every nfet outside the isolated well sits in a p+ ring on vss.

The core has one vss. Every substrate tap is on vss: the p+ rings, a tap under the vss channel between the two switch wells, and a tap under the centre rail.

Ports
-----

Every port is labelled with a pin shape on metal in the top cell. The pins are 0.5 um tall and end on the top edge (y = 100.14) or the bottom edge (y = -0.14). x is the centre of the pin.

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

The internal nets fly, drv, mo and ng of each side carry a text label with no pin shape in the top cell, so that a testbench can probe them on the extracted netlist even when lvs fails. They do not become ports.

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
     - -28.25 and 28.25, 70.63

Extracted figures
-----------------

The figures below are from the extracted layout. The area, the wiring capacitance, the DRC result and the LVS match are those of the CI run of ``signoff/pumpcore.toml`` at commit f4ed46d, in which DRC found no violation in the KLayout deck or in Magic's full rules and LVS matched every device and the 10 ports. The capacitances of single nets were read from the netlist that ``signoff extract`` wrote from the same layout.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - pumpcore.area_um2
     - 27,833 um2
   * - pumpcore.wiring_fF
     - 2,734 fF

The capacitance of each net of side a is given below. Side b gives the same figures within 0.01 fF.

.. list-table::
   :header-rows: 1

   * - Net
     - To vss (fF)
     - To other nets (fF)
     - Largest to other nets (fF)
   * - fly_a
     - 37.4
     - 43.6
     - vneg_a 19.6, nw_a 9.0, pw_a 9.0
   * - drv_a
     - 147.4
     - 14.9
     - vdd 10.2, pha_in 4.0
   * - pw_a
     - 0.5
     - 51.9
     - vdd 32.3, fly_a 9.0, vneg_a 8.3
   * - nw_a
     - 43.0
     - 13.4
     - fly_a 9.0, ng_a 3.8

Magic also reports 845 fF between fly and drv of each side, from the metal4 top plate over the metal3 bottom plate, beside the 100 um MiM device. It lies between the capacitor's own plates, adds about 4% to the flying capacitance and is left out of the table.
