Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the specification and the plan. Each finding below is a failing case that they worked through or simulated on review models of their own, with its severity, the change made to the plan and the run of this project that covers it. A second reading of the plan added the cases S1 to S3, a review of the first circuit, from its netlists, raw files and extra runs of its benches, added E1 to E7, and a review of the drawn core, the start-up, the model and the datasheet, from the CI run of commit 28a258d on a clean clone and runs of copies of it, added F1 to F11, and a review of the start-up from a real power-up and with the clock late or stopped, from runs of copies of commit 86e0ea8, added G1 to G5. No limit of the specification was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - Ground switches gated by the opposite flying node get about 2.7 V gate to channel at ff_hot, too little drive at ss_cold, and neither conducts while parked, so the side that fired last keeps about +0.6 V and the next burst opens with an almost empty window.
     - critical
     - Each ground switch has its own phase (gga, ggb) through a boost capacitor and stays on through the charge state, dead time and park. Its n-well follows the higher of fly and vss.
     - ``pump`` and ``startup`` print the peak voltage across every core device. ``burst`` drives the clock generator and the core with a request of one half-period, a longer one and a 12 ns one, each after 500 ns of pause, and holds every window's charge within 20% of the mean.
   * - R2
     - The efficiency budget at ff_hot left out the flying-node load, leakage and the growth of a supply-derived comparator bias, and gave 37.4% at a mean output of -0.93 V.
     - major
     - Full loss table at ff_hot, comparator and bias at most 8 uA with the current set from vref, the mean output centred within 30 mV, 40% at ff_hot on the schematic before layout.
     - ``pump`` at ff_hot and 200 uA prints ``efficiency_pct`` and the windows per crossing. ``comparator`` prints its supply current at every corner.
   * - R3
     - Delay cells spread about 2.7 times from ss_cold to ff_hot, so 2 ns of dead time at ff_hot became 5.4 ns at ss_cold, over the old 4 ns maximum, and the guards ate the on-time of a 22.5 ns half-period.
     - major
     - Dead time 2 ns to 6 ns, guards at least 1 ns at ff_hot, on-time of the output switch at least 3.5 transfer time constants at ss_cold with 45% duty.
     - ``clkgen`` at 45% and 55% duty prints the dead time, the guards and the on-time at every corner.
   * - R4
     - The CI run had no margin, mostly because every pump run simulated its own start-up.
     - major
     - ``pump`` starts from the regulated state, settles for 0.3 us and measures 2 us at 200 uA or 6 us at 20 uA.
     - On the schematic, ``pump`` at ss_cold took about 70 s at 200 uA (8,338 stored points) and 89 s at 20 uA (15,493) with eight runs sharing the machine. The settled output of ``startup``, from a cold start, agrees with the mean of ``pump`` at 200 uA within 1.9 mV at every corner.
   * - R5
     - The reverse charge could not be read at the top level, because the core's output pins are inside the top cell and no ideal source may stand between blocks.
     - major
     - The post script of ``pump`` finds the output transistors in the netlist of the run by connectivity and reads their saved currents.
     - ``pump`` prints ``reverse_pct``. The measurement has unit tests on small inputs with known answers.
   * - R6
     - With enable low nothing held the output, so the load lifted it above vss until a p-well junction forward-biased.
     - major
     - An output clamp, a cell of its own beside the core, holds vneg near vss while enable is low and is released before the first window.
     - ``startup`` starts with enable low under load. ``disable`` drops enable in regulation.
   * - R7
     - The divider's source resistance and the comparator input add 6 to 12 ns of lag, so several windows fire per crossing.
     - minor
     - MiM compensation across both divider legs. Ripple is budgeted as a number of steps.
     - ``comparator`` drives the divider with 29, 37 and 45 mV steps. ``pump`` prints the windows per crossing.
   * - R8
     - Minimum-length PMOS leak about 133 nA per um at 125 C, which took 5 points of efficiency in a review model.
     - major
     - Every PMOS that sits off while parked has L of at least 0.18 um.
     - ``pump`` at ff_hot prints ``efficiency_pct`` and ``idle_ua``.
   * - R9
     - A ground-switch gate whose on level is restored to vneg leaves the off level on a capacitor ratio, and at ff_hot lets several percent of each packet in from vss.
     - major
     - The ground-switch gate is restored to vss when off and boosted to about -0.55 vdd when on.
     - ``core`` prints the charge that the ground switch lets in during each window and the residue on fly at the end of the charge state.
   * - R10
     - An output clamp with its gate at vss has 1.0 V of drive in regulation and draws more than the load.
     - major
     - The clamp sits in an isolated p-well at the lower of vneg and vss, and its gate is held at vneg while enabled.
     - ``core``, which drives the core and the clamp, prints the clamp current with enable high at -1.0 V.
   * - R11
     - The bottom-plate loss was booked at a quarter of its value.
     - minor
     - The loss table books 7 to 16 uW.
     - ``pump`` at ff_hot prints ``efficiency_pct``.
   * - R12
     - The output-switch p-well sees about 3.9 V to its deep n-well in every cycle, which a single 1.98 V bound on every terminal pair would fail.
     - minor
     - That junction has a stress limit of its own, far below its breakdown.
     - ``pump`` prints ``stress_pwdnw_v`` apart from ``stress_v``.
   * - R13
     - The ground-switch phase could be read as widened across the drv edges, which opens a path from vss through both switches to vneg.
     - minor
     - Every phase is active high at the core pins, and the gga interval is the gta interval widened by two guards at each end.
     - ``clkgen`` checks the nesting of every window.
   * - S1
     - Dropping enable in regulation drives the clamp gate towards vdd while its source is still at -1.0 V, about 3 V across the oxide at ff_hot.
     - major
     - The clamp gate is moved only through a capacitor from the disable edge, so it rises by less than vdd above vneg, and a weak cascoded keeper from vref takes it to about 1.2 V once vneg has returned. The gate of the clamp's pull-down has a capacitor of its own, so the pull-down lets go of the boosted gate while vneg is still low.
     - ``disable`` drops enable mid-window in regulation at every corner and both loads. In the CI run of commit f4ed46d (core extracted) vneg is back within 8.3 mV of vss at every corner and load, and the peak across any core or clamp transistor is 2.047 V at ff_hot, in a ground-switch boost driver and not in the clamp (row disable_stress, open).
   * - S2
     - The binding efficiency, ripple and mean-output rows could pass on the schematic while the drawn core adds enough capacitance to lose them.
     - major
     - Every bench of both configurations simulates the core as Magic extracts it from the GDS made in the same run, and the results table says so.
     - ``signoff/negpump.toml`` and ``signoff/pumpcore.toml`` give pumpcore its layout key. Without build/gds/pumpcore.gds the runs fail.
   * - S3
     - The sign-off corners pair slow transistors with high capacitance and fast with low, which flatters the boost ratio. Fast transistors with high MiM capacitance at 1.98 V would put about 2.02 V from gate to fly on the output switch, and slow transistors with low MiM at 1.62 V would leave it weak.
     - major
     - None needed for the output switch. It conducts from its restored gate as soon as fly falls below vneg, so fly has risen most of the way to vneg before the gate-control phase boosts the gate. A schematic run of ``pump`` at 200 uA with fast transistors and high capacitance at 1.98 V gave at most 1.21 V from gate to fly at 125 C and 1.25 V at -40 C, and slow transistors with low capacitance at 1.62 V and -40 C regulated at -0.998 V.
     - ``make crossings`` ran every bench at eight crossings on the extracted core (doc/crossings.rst). With fast transistors and high passives at 1.98 V the on-resistance is 17 Ohm at -40 C and 25 Ohm at 125 C, and with slow transistors and low passives at 1.62 V it is 92 Ohm at -40 C and 86 Ohm at 125 C. The mean output holds at every crossing that gave figures. The misses there are listed as open.
   * - E1
     - The pump bench averaged over a fixed 2 us, in which the output capacitor can gain or lose up to a packet and a half, so efficiency moved by up to 3 points (45.5% nominal at tt against 47.8% to 49.5% in its mismatch samples).
     - major
     - The mean output, supply current and efficiency are read between the first and last rising edges of req. The run prints the cycles used and fails with fewer than 10 at 200 uA or 4 at 20 uA, and the windows are now 2.5 us and 7 us.
     - ``pump`` prints ``cycles``. tests/test_pump_figures.py holds a sawtooth whose fixed-window answer is more than 3 points off. In the CI run of commit f4ed46d tt gives 48.1% over 15 cycles.
   * - E2
     - The row stress read 2.05 V to 2.07 V wherever vdd was 1.98 V, whatever the process, temperature and passives.
     - major
     - Third attempt: the drv pull-up is 40 um instead of 80 um, which cut the lift of the boost node by the drv edge from 77 mV to 45 mV above vdd. The row still reads 2.043 V, now set by the Miller overshoot of every fast inverter output, about 60 mV to 65 mV above a 1.98 V supply. The rows stress and disable_stress stay open with the three attempts recorded.
     - Rows stress and disable_stress, pump and disable at every corner.
   * - E3
     - Start-up put 2.08 V (tt) to 2.34 V across a device and forward-biased body junctions by 0.74 V to 0.88 V, and no row held either figure.
     - major
     - New rows: startup_stress (at most 1.98 V), and forward, startup_forward and disable_forward (at most 0.35 V, where the kit's diode models pass 1 uA at 125 C through the largest junction). Well switches of 16 um and an 8 um ground-switch restorer brought the forward bias in regulation to at most 0.227 V and the start-up peak to 1.89 V at tt. startup_stress (2.094 V at ff_hot) and startup_forward (0.758 V) are still open, with the causes and two attempts recorded in signoff/pending.
     - Rows startup_stress, forward, startup_forward and disable_forward.
   * - E4
     - With slow transistors and low passives at 1.62 V and -40 C under 200 uA, vneg rose to +0.33 V after enable fell, while the row read only the value at 2.5 us.
     - minor
     - New row disable_peak, at most 0.1 V. The clamp keeper is 16 um instead of 0.42 um, which lifts the clamp gate before the load has lifted vneg.
     - Row disable_peak: +8.3 mV worst in the CI run of commit f4ed46d, and +7.5 mV at that crossing (doc/crossings.rst).
   * - E5
     - signoff/pending left out the datasheet and the area report.
     - minor
     - The datasheet is listed in signoff/pending until it is written. The area is reported in README.md, from pumpcore.area_um2 and an estimate for the blocks that are not drawn.
     - signoff/pending, README.md.
   * - E6
     - The pump was called cross-coupled, although no switch gate is driven from the other side any more.
     - minor
     - README.md says what stays of the cross-coupled pump (two antiphase branches, a window only while the other side is idle) and why the dedicated phases replaced its gate drive.
     - README.md.
   * - E7
     - The Makefile declared a target crossings that did not exist, and the generated test inputs named the kit's model file by an absolute path.
     - minor
     - ``make crossings`` exists and writes doc/crossings.rst. The test inputs include the model file through ``$PDK_ROOT``.
     - Makefile, tests/cases/reverse.
   * - F1
     - At the first gg edge after enable the ground-switch gate restorer's drain was forward-biased into the switch's n-well by 0.681 V at tt, 0.690 V at ff_hot and 0.641 V at ss_cold, because the boost capacitor started empty and the edge lifted the gate to about +1.1 V.
     - major
     - The clock generator holds gg high while enable is low, so the first gg edge after enable is a fall, which charges the boost capacitor and takes the gate below vss. The restorer's junction now reads 0.163 V at tt, 0.182 V at ss_cold and 0.135 V at ff_hot (startup bench, core extracted, other blocks schematic).
     - Row startup_forward, startup bench at every corner. ``clkgen`` checks the new parked state, gg high with every other phase low after enable falls.
   * - F2
     - The enable edge lifted the clamp's gf by about 0.33 vdd through cf, and its restorer returned gf only once vneg was below vss, so the restorer's drain sat 0.53 V to 0.62 V above its n-well for 0.6 us to 1.2 us.
     - major
     - cf is 4 um instead of 7 um, so the edge lifts gf by about 0.14 vdd, and 1 MOhm of poly returns gf to vss whatever vneg does. The junction now reads 0.225 V to 0.258 V. An nmos from gf to vneg gated by the clamp gate was tried first and latched the clamp on.
     - Row startup_forward. Rows disable_hold, disable_peak and disable_forward hold the clamp's other duty.
   * - F3
     - At ff_hot the operating point left phb, gtb and ggb high with enable low, and the first clock edge forward-biased side b's output-switch restorer by 0.758 V. That event was the printed startup_forward figure, named only by an extracted device number.
     - major
     - The request latches are cleared while enable is low, so no window can exist while disabled, and the largest forward bias before enable is now 6 mV to 8 mV. The stress and forward notes name the schematic device that matches the extracted one by model, gate, body, drain and source, length and finger width, with the extracted name beside it.
     - Rows startup_forward and startup_stress scan the whole run. tests/test_pump_figures.py holds extracted fingers with drain and source swapped, a device of another width and two alike schematic devices.
   * - F4
     - The first fall of fly from rest leaves the output-switch p-well 0.36 V to 0.41 V above fly, because the p-well rests at vss beside fly and its switch conducts only once fly is a threshold below vneg.
     - minor
     - No change kept. On the extracted core the p-well stands 0.41 V to 0.45 V above fly at the first fall, and a second event of the same kind appeared: while vneg is near vss, fly rises to about 1.5 V and stands up to 0.41 V above the ground-switch n-well. 48 um p-well switches gave 0.385 V on the extracted core. 100 fF from each p-well to fly, an 8 um p-well switch to vneg and 48 um n-well switches met the limit at the three corners (0.327 V to 0.338 V, on edited extracted netlists), but cost 0.2 points of efficiency at tt, below the 48.0% budget of this repair, because any capacitance between the p-well and fly takes about 1 V times its value from the output in every window. startup_forward stays open in signoff/pending with its attempts.
     - Row startup_forward, startup bench at every corner.
   * - F5
     - Under 200 uA vneg rose to +0.20 V to +0.23 V about 400 ns after enable, because the clamp let go at enable and the comparator's first request came 400 ns later. No row held it.
     - major
     - The clamp now holds the output until the first request: a release node in the clock generator is set by the first request and cleared by enable low, and poly into a MiM sets it 1.2 us to 2.5 us after enable if no request comes. New row startup_peak, the highest output from enable to regulation, at most 0.1 V: 9.5 mV at tt, 15.4 mV at ss_cold and 20.1 mV at ff_hot. The clamp p-well has a MiM and poly to vneg, because it lagged vneg by 0.395 V at ss_cold while the pump first took vneg down.
     - Row startup_peak, startup bench at every corner. Row idle_current holds the cost of the release logic.
   * - F6
     - The extracted netlist adds 845 fF between fly and drv of each side, Magic's metal4-over-metal3 value across the plate, where the capm plate lies between the two metals and the MiM model already counts that area. The core's charge at ss_cold read 13.71 pC with it and 13.21 pC without.
     - major
     - doc/layout.rst and the datasheet treat it as an error of the extraction and take no credit for it. ``make core-without-overlap`` runs the core bench at three corners on the netlist as extracted and on a copy without exactly those two capacitors. Without them the core moves 13.24 pC at ss_cold, against 12 pC in its row. Every bench still simulates the netlist as Magic writes it, so each figure that depends on the flying capacitance is quoted with and without it.
     - ``make core-without-overlap``, doc/layout.rst.
   * - F7
     - Each flying capacitor's bottom plate swings 0 V to 1.98 V with 147 fF to the substrate, and the nearest substrate tap was about 100 um away.
     - minor
     - A vss tap ring surrounds each plate 0.5 um outside its metal3, with nothing under the plate. It adds about 14 fF on drv and 0.15 points of overhead at tt.
     - signoff/pumpcore.toml (DRC, LVS, the core's row).
   * - F8
     - The model's ripple was 12 mV to 32 mV below the transistors' and its load-step deviation 11 mV to 14 mV low, because it fired one window per crossing where the transistors fired 1.35 to 2.56. The datasheet's 11 mV to 15 mV shift of the mean between loads was a model artefact.
     - major
     - The transistors start no window inside a half-period: each request latch is opaque during its own half-period. The extra windows come from the comparator, whose fall delay after a packet grows with how far above the threshold the output started. The model's comparator now sees vneg through one pole in each direction, fitted from the 10 mV step and a new step of one packet from the settled high state, and its clock generator has two sides with their latches and idle times. New row model_ripple, the model's ripple at 200 uA within 10 mV of the transistors': 2.5 mV to 6.0 mV. The model's mean now moves 1.4 mV to 3.8 mV between the loads, and the datasheet quotes the transistors.
     - Row model_ripple in the model bench at every corner; ``comparator`` prints delay_packet_fall_ns and delay_packet_rise_ns; tests/test_model_fit.py holds known window schedules.
   * - F9
     - doc/characteristics.rst printed 1.62 V to 1.98 V and -40 C to 125 C where three corners were run, rows that depend on schematic blocks were labelled extracted, and the crossing extremes came from a tree with uncommitted changes.
     - major
     - The conditions name each corner that was run with its supply and temperature, and the crossings by count. The source names the cells that each figure depends on (core extracted, other blocks schematic). scripts/datasheet.py refuses a sign-off or crossing run stamped with uncommitted changes.
     - tests/test_datasheet.py; the crossings and the datasheet regenerated from runs of committed trees.
   * - F10
     - At the crossing with ss transistors, low passives, 1.62 V and -40 C the 200 uA pump run gave no figures with 8 cycles in its window. The loop runs near its capacity there, and no row held the load margin.
     - minor
     - The window is set by a cycle count, 13 cycles of the longest cycle seen there at 200 uA. A run in which req never falls is read over the whole window with zero cycles. New row load_margin, the mean output at 250 uA within -1.10 V to -0.90 V at the three corners: -1.0038 V at tt, -1.0007 V at ss_cold and -1.0045 V at ff_hot.
     - Row load_margin; doc/crossings.rst; tests/test_pump_figures.py holds a run at capacity.
   * - F11
     - A fresh clone in a folder with capital letters could not run a bench, because ngspice folds save and foreach lines to lower case, the script's path included.
     - major
     - Each bench runs its script on a shell line, whose case ngspice keeps, into a file of the run folder, and reads the list back with cat. ``make mixed-case``, part of ``make test``, runs the core bench from a copy under build/MixedCase/Disrev.
     - ``make mixed-case`` in CI.
   * - G1
     - The clamp let go at the first request whatever the clock did. With the clock held low for 2 us after enable, or stopped while enabled, no window could open, the load lifted vneg to +0.54 V to +0.80 V at tt and the clamp's pull-down drain was forward-biased by 0.54 V. A timer from en_buf also released the clamp 1.2 us to 2.5 us after enable without any window.
     - major
     - The release node is set by the first transfer window, and the timer is gone. A clock-activity detector, a node topped up after each rising clock edge and drained by an eighth of the comparator's bias current, drops the clock generator's internal enable 0.45 us to 0.89 us after the last edge. That clears the request latches and the release node, so the pump parks and the clamp re-engages as when en falls, and the first window after the clock returns releases it again.
     - New clock bench at every corner: rows clock_peak (at most 0.1 V), clock_restart, clock_forward and clock_stress. ``clkgen`` holds the clock high for 1.5 us in a window, prints clock_stop_us (row clk_stop, 0.3 us to 1.2 us) and checks in clk_parked that dis and gg stay high from enable until the first window and that every phase parks while the clock is stopped.
   * - G2
     - A power-up with en low left the ground-switch boost capacitor and the flying capacitor almost empty: ng stood at +1.668 V against bg at 1.8 V and fly at +1.777 V against drv at 1.8 V when en rose, and the first windows forward-biased the ground-switch restorer's drain by 0.54 V on both sides.
     - major
     - Each side has a fly park and a gate park, pmos with gate and source on vss in the ground switch's n-well, which hold fly and ng near a threshold above vss while the pump is idle and are off in operation. gg stays high until the first window after enable has ended, so the first fall of drv takes fly below vss, the restorer returns ng to vss with bg high, and the boost capacitor is charged before the ground switch first turns on. The restorer's event is gone. What remains of startup_forward after enable is the pair of first-window events of F4 (0.41 V to 0.44 V), and during the ramp, before enable, the clamp p-well, tied to vneg, rises with vneg (0.455 V at ss_cold).
     - The startup bench is now the power-up: vdd and vref ramp from zero over 10 us with en low, the clock comes from a gate on the ramping supply, the load rises with the supply to 200 uA at 1.62 V and en rises 0.32 us after the ramp. Rows startup, startup_budget (at most 1.5 us), startup_peak, startup_stress and startup_forward at every corner. ``make ramps`` runs it with 1 us and 100 us ramps at tt.
   * - G3
     - With en tied to vdd through 10 kOhm and the same ramp, the first request came at vdd = 0.82 V, the clamp let go at 0.85 V where the pump cannot carry the load, and vneg rose to +0.418 V.
     - major where en may be tied high
     - Not supported. The port table and the datasheet state that en must stay low until vdd is at least 1.62 V and vref has settled, and the datasheet gives the tied-high figures as the behaviour outside that condition.
     - ``make tied-high``, the power-up bench with en tied high at the three corners, outside CI.
   * - G4
     - A clone under a folder named with a space gave every pump row as not measured, because the shell split ``$ROOT`` on the benches' shell lines.
     - minor
     - Every shell line quotes the script's path.
     - ``make mixed-case`` in CI copies the tree to build/Mixed Case/Disrev and runs the core bench there.
   * - G5
     - ``make`` ran 21 pump simulations, 20 of them mismatch samples, in about five minutes.
     - minor
     - ``make`` runs the pump bench at tt without mismatch samples, three runs (20 uA, 200 uA and the 250 uA of the load margin) in about a minute, and ``make pump-mismatch`` adds the samples.
     - Makefile, README.
