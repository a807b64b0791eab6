Design notes
============

Each entry is a failure met while the circuit and its benches were built, with its cause and the fix. Every figure here comes from a schematic simulation with the bench that the entry names, as the circuit stood at the time.

Pump core
---------

Cold operating point of the core
   The operating point that ngspice finds with only vneg held at -1.0 V leaves the flying nodes near -0.5 V and the ground-switch gates at vss, a state that the core never reaches in operation. In the pump bench the first window from that state put 2.6 V across a ground switch and forward-biased its restorer at ss_cold. The pump and disable benches now start from the regulated state, with the flying nodes at vss, the ground-switch gates at -0.55 vdd and the clamp gate at vneg, and they discard the first 0.3 us.

Boost nodes lifted above vdd at ff_hot
   The drv edge rises in about 0.13 ns at ff_hot, because its pmos charges only parasitics before the ground switch turns on. The overlap capacitance of the 120 um ground switch then couples fly into its gate and through the boost capacitor into the boost driver's output, which rose 0.19 V above vdd in the pump bench. The boost drivers were made three times stronger, which halved the overshoot. An 80 um ground switch was tried next and gave 2.047 V. The drv pull-up is now 40 um instead of 80 um, which slows the drv rising edge, and the lift of the boost node by that edge fell from 77 mV to 45 mV above vdd at ff_hot and 200 uA (runs build/work/circuit/base_ff and build/work/circuit/x4). The row ``stress`` still reads 2.048 V there (run build/work/circuit/final2), because the Miller overshoot of every fast inverter output in the core reaches about 65 mV above vdd at 1.98 V. The boost-driver outputs, bo and bg, and the driver outputs at the core pins (gta_in reaches 2.040 V) all do so, so ``stress`` and ``disable_stress`` stay open.

Output-switch p-well lagging a falling fly edge
   In regulation at ff_hot and 200 uA, the pump bench showed fly 0.39 V below the output-switch p-well at the start of every window, because the 4 um well switches could not follow the 0.2 ns edge. At 125 C the kit's diode model passes more than 1 uA through the output-switch source junction at that bias. The p-well and n-well switches are now 16 um, which gives 0.29 V (run build/work/circuit/final2).

Empty ground-switch boost capacitor at a cold start
   In the startup bench the ground-switch gate starts at vss with its boost capacitor empty, so the first gga edge lifts the gate about 0.65 vdd above vss. The 1 um restorer could not return it before drv fell, and the gate stood 2.08 V above fly at tt and 2.34 V with ss transistors at 1.98 V and -40 C. With an 8 um restorer the start-up peak is 1.89 V at tt, 1.96 V at ss_cold and 2.08 V with ss transistors at 1.98 V and -40 C (runs build/work/circuit/final and build/work/circuit/cross_startup). The first lift still forward-biased the restorer drain into the switch's n-well, by 0.68 V at tt, 0.64 V at ss_cold and 0.69 V at ff_hot (core extracted, other blocks schematic, runs build/work/base_tt, base_ss_cold and base_ff_hot). The clock generator now holds gg high while enable is low, so the first gg edge after enable is a fall, which charges the boost capacitor and takes the gate below vss long before the first window. The restorer drain now rises no more than 0.13 V to 0.18 V above its n-well (runs build/work/v4, same configuration). A power-up with enable low still left the capacitor almost empty, and gg is now held high until the first window after enable has ended (see Boost and flying capacitors left empty by a power-up).

Output above vss before the first window
   The clamp lets go of vneg at enable, but the comparator holds off the first request for its start-up hold of about 0.4 us. In the startup bench the load lifts vneg to +0.13 V to +0.26 V in that time, so the first windows lift fly to vdd plus vneg and couple the ground-switch boost node up to 2.09 V at ff_hot. A clamp whose ck bottom plate fell slowly was tried and dropped, because its weakly held bottom plate was pulled below vss by the output and put 2.06 V across the buffer. The clock generator now drives dis from a release node that the first request sets and enable low clears, so the clamp holds vneg until the pump starts. The highest output after enable fell from 0.214 V, 0.203 V and 0.228 V at tt, ss_cold and ff_hot (runs build/work/base_tt, base_ss_cold and base_ff_hot) to 9.5 mV at tt, 15.4 mV at ss_cold and 20.1 mV at ff_hot (row ``startup_peak``, runs build/work/v4, core extracted, other blocks schematic). A resistor from en_buf also sets the release node 1.2 us to 2.5 us after enable without a request (clock generator alone at ff_hot and ss_cold, run build/work/release), well after the comparator's first request at about 0.4 us, so that a bench which starts with enable high finds one operating point only. A request does not start the pump when the clock is held low, so the release node is now set by the first window and the resistor from en_buf is gone (see Clamp released without a window).

Window open at the operating point
   At ss and ff the operating point of the startup bench leaves a side b window open with enable low, and it closes at the first clock edge, 10 ns into the run, with the flying capacitor empty. The output-switch restorer is forward-biased by 0.79 V at ss_cold, 0.80 V at ff_hot and 0.93 V with ss transistors at 1.98 V and -40 C, and the ground-switch boost node reaches 2.09 V at ff_hot. The output of each request latch is now a nor gate with the inverted enable, so the latch is cleared while enable is low and the operating point has one state only. Before enable the largest forward bias is now 8 mV, in the clamp (runs build/work/v4, core extracted, other blocks schematic).

Start-up repair set aside
   A second attempt at the start-up rows combined a 40 um ground-switch restorer, a clock generator that blocks every window while enable is low and fires two priming windows after enable to charge the boost capacitors, and a clamp held until the comparator's first request. On the schematic it gave 1.93 V and 0.348 V at tt in the startup bench, but 0.528 V of forward bias at ss_cold and 2.12 V across a device with ss transistors at 1.98 V and -40 C, and the priming windows left the clock generator bench unable to find the gate-phase edges that it times. It was set aside unfinished, and the start-up rows stay open with both attempts recorded.

Third start-up attempt set aside
   The third attempt cleared the request latches while enable was low, so no window could open at the operating point, fired one priming window per side after enable (ph first, gg only after idle fell, no gt), and held the clamp from a comparator output until the first request. It added 1 MOhm of poly from the clamp's gf to vss, an 8 um ck, and 0.5 MOhm of poly and a 12 um MiM from the clamp p-well to vneg. On the schematic it removed the lift of vneg above vss before the first window and the forward bias of the window left open at the operating point, but startup_forward stayed at 0.48 V to 0.61 V and startup_stress rose to 2.17 V at ff_hot (runs build/work/startup/fin_tt, fin_ss_cold, fin_ff_hot and fin_x). The comparator's new output and the poly raised the idle supply current from 5.3 uA to between 12 uA and 16 uA. The remaining forward bias comes from two places in the core. In the priming window the 8 um restorer cannot hold the ground-switch gate against the sub-nanosecond bg edge, and at the first fall of fly from rest the output-switch p-well lags fly by 0.35 V to 0.39 V, because its switch turns on only a threshold below vneg. A 40 um restorer took the first under 0.3 V but raised the idle current at ss_cold to 32.5 uA, over its 30 uA row. The attempt was not kept, and both start-up rows stay open with three attempts recorded.

Output-switch p-well at the first fall of fly
   The first fall of fly after enable leaves the output-switch p-well above fly by 0.439 V at tt, 0.437 V at ss_cold and 0.417 V at ff_hot in the startup bench (runs build/work/v4, core extracted, other blocks schematic). Before the first window the p-well rests near vss beside fly, while in later windows it rests 0.3 V or more below fly, so the lag of its switch, which conducts only once fly is a threshold below vneg, all appears as forward bias. The first gg rise used to couple fly up by a few tens of millivolts before the fall, so the fix of the empty boost capacitor made this about 0.03 V worse. A 48 um switch to fly in place of 16 um gave 0.385 V at tt and 0.391 V at ss_cold (runs build/work/a2_tt and a2_ss_cold), and with a 32 um n-well switch as well the pump bench gave 47.85% at tt and 200 uA (run build/work/a2_pump_tt) against 48.15% before. Neither was kept, and this is open.

Ground-switch n-well at rising fly edges during start-up
   While vneg is still between vss and about -0.6 V, fly rises to about 1.5 V at the end of each window, and the n-well switch to fly conducts only once fly is a pmos threshold above the well. Fly then stands up to 0.360 V at tt, 0.346 V at ss_cold and 0.387 V at ff_hot above the n-well (runs build/work/v4), and 0.392 V, 0.386 V and 0.407 V once the layout's diffusion strips follow the schematic, which puts more vss diffusion in that n-well (runs build/work/base_tt, base_ss_cold and base_ff_hot of the fourth attempt). A 32 um switch to fly gave 0.332 V at tt and 0.345 V at ss_cold (runs build/work/a2_tt and a2_ss_cold) but cost efficiency with the p-well switch above, and this is open.

Fourth attempt at the start-up forward bias
   With the clamp and clock generator of the start-up repair, ``startup_forward`` reads 0.434 V at tt and 0.447 V at ss_cold, both at the first fall of fly into an output-switch p-well, and 0.407 V at ff_hot, where fly rises above a ground-switch n-well (runs build/work/base_tt, base_ss_cold and base_ff_hot). The n-well events reach 0.392 V, 0.386 V and 0.407 V. The pump bench gives 48.06% at tt and 200 uA (run build/work/pump_tt). All of these are core extracted, other blocks schematic.

   The p-well follows the first fall of fly by capacitive division, about half of it, until its switch turns on a threshold below vneg, and after that the source junction of the output switch carries it. The lag depends little on the edge rate. An added 1 pF on each drv, which slows the fall about 2.4 times, still left 0.384 V. A low-threshold 16 um switch gave 0.404 V, and the KLayout deck asks for a gate of at least 0.35 um under lvtn (poly.1b), so a short low-threshold switch cannot be drawn. A capacitor from the p-well to ggi, whose fall at the start of each window was meant to pull the well down before fly moves, made it worse (0.483 V at tt), because the well switches restore the well before the fall and the capacitor then adds to the load. A capacitor from the n-well to fly moves the forward bias to the falling edge, where the well is pulled below vss. At tt 50 fF took fly over the n-well to 0.21 V but put vss 0.448 V over it, and 10 fF left 0.379 V at ff_hot while ss_cold reached 0.350 V on the falling edge.

   The combination that met the limit at all three corners was 100 fF from each p-well to fly, the p-well switch to vneg reduced to 8 um and the n-well switch to fly widened to 48 um. ``startup_forward`` then read 0.327 V at tt, 0.338 V at ss_cold and 0.328 V at ff_hot, and ``startup_stress`` 2.076 V at ff_hot. The pump bench at tt and 200 uA gave 47.87% (runs build/work/exp/m_tt, m_ss_cold, m_ff_hot and pump_m). A 4 um p-well switch to vneg recovered only 0.02 points and let the p-well rise 0.37 V above vneg at ff_hot (runs build/work/exp/n_ff_hot and pump_n). These variants were simulated on the extracted core of the start-up repair with the capacitors added as ideal elements and the widths scaled in the extracted netlist, not drawn. In regulation the p-well is held at vneg while fly stands at vss, so a capacitor between them takes about 1 V times its value from the output in every window, about 0.6% of the 16 pC packet for 100 fF. The change costs about 0.2 points of efficiency at tt and was not kept, and ``startup_forward`` stays open.

Start-up stress at ff_hot
   The row ``startup_stress`` reads 2.086 V at ff_hot (runs build/work/v4), across the ground-switch boost driver's nmos of side b, when the first rises of fly to about 1.5 V lift bg above vdd. It did not fall to the 2.04 V of the Miller overshoot in regulation.

Boost and flying capacitors left empty by a power-up
   The startup bench now ramps vdd and vref from zero over 10 us with enable low, takes the clock from a gate on the ramping supply and raises enable 0.32 us after the ramp. With gg held high and nothing else on fly or the ground-switch gate, fly followed drv up to about 1.78 V and ng followed bg up to about 1.67 V, so the ground-switch boost capacitor ended almost empty. The first windows then forward-biased the gate restorer's drain into its n-well by 0.544 V at tt (power-up bench on the circuit of commit 86e0ea8, core extracted, other blocks schematic). Each side now has two pmos parks with gate and source on vss in the ground switch's n-well, a 12 um one on fly and a 1 um one, 0.5 um long, on ng. They conduct only while their drain is a threshold above vss, so they are off in operation, and they hold fly and ng below about 1 V through a ramp. The clock generator keeps gg high until the first window after enable has ended, so the first fall of drv takes fly well below vss, the restorer returns ng to vss with bg high, and the boost capacitor is charged before the ground switch is ever turned on. The restorer no longer appears among the forward-biased junctions. The largest forward bias after enable is 0.412 V at tt, 0.443 V at ss_cold and 0.424 V at ff_hot, the n-well and p-well events of the first windows above (run build/w/m1 at commit b60f1ab, core extracted, other blocks schematic).

Fly park too weak for a fast ramp
   A 4 um fly park let fly reach 1.18 V at ss_cold and 1.01 V at tt in a 1 us ramp to 1.98 V (core alone in a ramp deck, schematic), because the park works near its threshold at -40 C. At 12 um fly peaks at 1.08 V on the extracted core. A 2 um gate park moved ng by under 2 mV against 1 um, so it stays at 1 um.

Gate park load on ng
   The gate park and its wiring add about 2.5 fF to ng, which took 9 mV off the boosted gate at ss_cold, and fly then sat 5.70 mV above vss at the end of the charge state against the 5 mV of core_fly_rest. The ground-switch boost capacitor is now 8.8 um square, which gives 3.88 mV (core bench, extracted core).

Forward bias when the drivers switch during a fast ramp
   In the core alone with its phase inputs parked and vdd ramped to 1.98 V in 1 us at ss_cold, the boost driver's output bg jumps from about 0.16 V to about 0.9 V in about 30 ns when the supply reaches 0.9 V. ng follows through the boost capacitor while the n-well lags fly and no park conducts yet at that supply, and the restorer's drain stands 0.364 V above the n-well (0.349 V before the parks). It happens at -40 C only, where the junction passes far less than 1 uA at that bias, and it is not mended.

Output clamp undone by its own pull-down
   The first clamp held its gate at vneg through an nmos whose gate sat at vss. When enable fell in regulation in the disable bench, the capacitor from the disable edge lifted the clamp gate, but that pull-down still had 1 V of drive and returned the gate to vneg within 40 ns, so vneg drifted up under the load to +0.36 V. The pull-down gate now has a small capacitor from the disable edge of its own, which takes it about 0.33 vdd below vss while vneg is still low, and a weak pmos restores it only while vneg is below vss.

Clamp keeper too weak at ss_cold
   With a 20 um long keeper from vref, the clamp gate rose at 0.03 V/us at ss_cold in the disable bench, and vneg reached +0.8 V under 200 uA. The keeper pair is now 0.5 um long. The keeper runs from vref rather than vdd, so the disabled gate sits near 1.2 V at every corner and the pull-down gate, at most about 0.65 V below vss, never sees more than 1.98 V.

Floating keeper node
   The node between the two keeper pmos was left with no capacitance of its own, and ngspice took it to -24 V on the disable edge in the disable bench. A 4 um square MiM to vss holds it.

Output clamp
------------

Keeper too weak for 200 uA at ss_cold
   After enable fell under 200 uA, the disable bench peaked at +0.34 V at ss_cold and +0.33 V with slow transistors and low passives at 1.62 V and -40 C, about 1.6 us later. The keeper cascode, 0.42 um wide, sat near its threshold at -40 C and lifted the clamp gate at only 0.16 V/us. A low-threshold cascode was tried, but at ff_hot it leaked the node between the keepers to 0.06 V below vss and put 2.05 V across the keeper switch. A cascode gated by gf in a well of its own was forward-biased at the disable edge. The keeper devices are now standard 16 um pmos, and the peak is 7.5 mV in both cases (runs build/work/circuit/final and build/work/circuit/cross).

Clamp gate kicked below its well at enable
   The 1.25 pF ck moved the clamp gate by 0.95 vdd, so an enable edge took it from vref to -0.68 V at 1.98 V, and the startup bench showed the pull-down drain forward-biased into the clamp p-well by 0.69 V with ss transistors at -40 C and 0.46 V at ff_hot. ck was made 12 um square, about 0.3 pF, which moves the gate by about 0.8 vdd and leaves it no lower than -0.38 V. The pull-down drain is still forward-biased by 0.55 V with ss transistors at 1.98 V and -40 C, which is open. With the clamp p-well tied to vneg (see below) the 12 um ck took the gate 0.354 V below the p-well at ff_hot (run build/work/v3), so ck is now 11.5 um square, which gives 0.26 V at tt, 0.17 V at ss_cold and 0.33 V at ff_hot (runs build/work/v4).

Pull-down gate lifted at enable
   cf, 7 um square, lifted gf by 0.33 vdd at every enable, and its restorer returned gf only once vneg was below vss, so the restorer's drain was forward-biased into its n-well at vss by 0.585 V for 0.91 us at tt, 0.534 V for 1.2 us at ss_cold and 0.624 V for 0.6 us at ff_hot (runs build/work/base_tt, base_ss_cold and base_ff_hot). An nmos from gf to vneg gated by the clamp gate was tried first. With the pull-down it formed a latch, whose operating point in the core bench left the clamp on and drawing 22.8 mA at tt, and an enable with vneg already regulated latched the clamp on in the burst bench, so that no window charge could be measured (run build/work/v1). cf is now 4 um square, which lifts gf by about 0.14 vdd, and 1 MOhm of poly returns gf to vss about 0.25 us after either edge. gf now peaks 0.24 V at tt, 0.23 V at ss_cold and 0.26 V at ff_hot above vss (runs build/work/v4). The smaller kick at the disable edge turns the pull-down off less firmly, but the keeper overrides it, and the disable bench still peaks at 7.9 mV (runs build/work/v4).

Clamp p-well lagging vneg at start-up
   The clamp's well switches conduct only once vneg is a threshold below vss. While the pump first takes vneg down, the p-well floated near vss and stood 0.395 V above vneg at ss_cold (run build/work/base_ss_cold), forward-biasing the clamp's drain. A 12 um MiM from the p-well to vneg, about six times the p-well's junctions to vss, now carries it along, and 1 MOhm of poly to vneg sets it at the operating point, which had left it 0.2 V above vneg at ss_cold. The p-well now rises no more than 0.07 V above vneg (runs build/work/v4).

Clamp released without a window
   The release node was set by the first request, so with the clock held low after enable the clamp let go although no window could open. In the clock bench (enable with the clock held low for 2 us, then the clock stopped high for 2 us in regulation and restarted) the load lifted vneg to +0.797 V at tt, the clamp's pull-down drain was forward-biased by 0.538 V and a device saw 2.125 V (circuit of commit 86e0ea8, core extracted, other blocks schematic). The release node is now set by the first transfer window, and a clock-activity detector in the clock generator drops its internal enable about 0.45 us to 0.9 us after the last clock edge, which parks the pump and re-engages the clamp as en falling does. The highest output in the clock bench is now 6.6 mV at tt, 6.4 mV at ss_cold and 7.9 mV at ff_hot (run build/w/m1 at commit b60f1ab).

Output during the supply ramp
   The clamp's gate is held at vref through a pmos cascode, so it can hold vneg only once vref is a threshold above the cascode's and the clamp's thresholds. Under the power-up bench's load, which rises with vdd to 200 uA at 1.62 V, vneg rises during the ramp to +0.330 V at tt, +0.558 V at ss_cold and +0.298 V at ff_hot, and the clamp p-well, tied to vneg through poly, forward-biases the clamp's source junction by 0.327 V at tt and 0.455 V at ss_cold (run build/w/m1 at commit b60f1ab). With the supply ramped over 100 us the load lifted vneg to +2.34 V at tt and put 2.34 V across a device (``make ramps`` at commit fb6f669). A diode-connected copy of the clamp in the clamp's p-well, 40 um at 0.5 um, now holds vneg within about a threshold of vss whatever the supply, and the 100 us ramp peaks at +0.67 V with at most 1.87 V across a device (``make ramps`` at commit aec4bea). Below the clamp's threshold no device of the kit's list conducts, so the rest is stated in the datasheet as the behaviour below the supported supply.

Clock generator
---------------

Delay spread of poly into a minimum inverter
   The first delay cells, a res_high_po resistor into a minimum inverter, spread 2.1 to 2.4 times between ff_hot and ss_cold, which gave 5.45 ns of dead time and 11.96 ns of on-time at ss_cold in the clock generator bench. The cause was the inverter's slow response to the RC ramp near mid-rail at 1.62 V and -40 C, together with the corner swing of the poly capacitance. The sense inverters now have long channels and their own gates form the delay capacitance, which spreads about 1.6 times.

Crowbar current of wide sense inverters
   Wider short-channel sense inverters improved the spread but raised the pumping current at ff_hot in the clock generator bench by about half, because they conducted through the slow ramp. Long channels replaced them.

Unequal guards at ff_hot
   A long-channel sense inverter at a 2:1 width ratio tripped low, so the guards at the two pha edges differed by 0.2 ns at ff_hot in the clock generator bench. The ratio is now 3:1.

Short guard at the ff_cold crossing
   With 95 um and 105 um resistors the clock generator bench gave a guard of 0.97 ns at 1.98 V and -40 C, because res_high_po is about 10% lower when cold. The resistors are now 108 um and 120 um.

Schmitt hysteresis too wide
   Minimum-length feedback devices in the req Schmitt trigger gave 0.5 V to 0.8 V of hysteresis in the clock generator bench. The feedback pair is now 1 um long, which gives 0.13 V to 0.5 V.

Latch state at the operating point
   At ss_cold the operating point needed gmin stepping and left side b's latch set with enable low. The clock generator bench raises enable at 40 ns, after both latches have sampled it low.

Gate phases held high while disabled
   With gg held high while enable is low, the window that the clock generator bench cuts by dropping enable at 1425 ns leaves gg high, and the timing loop stopped on a gg fall that never came (run build/work/v1). The bench now times the windows that open before 1400 ns and counts edges only until enable falls, and its parked state after enable falls is pa, pb, ta and tb low with ga and gb high.

Running latch lost to its keeper
   The first gg enable was a three-pmos set stack against a keeper with 1 um gates, and it never flipped. gg stayed high and the fight drew 18.5 uA of idle current at tt. A 4 um keeper let it flip only about 2 ns late, racing the other side's window. running is now a static gate, running = release and (running or both phases low), and it rises about 0.3 ns after pha falls.

Clock-activity node sagging with the clock running
   With only the overlap of the two pmos after each rising edge, one inverter delay, the activity node sagged to 0.63 V at tt with the clock running. A small MiM bucket between the two pmos now fills while clk is high and empties into the activity node after each rising edge.

Clock stopped low against clock stopped high
   With one sink on the activity node, a clock stopped low left the full bucket joined to the node and timed out after 1.21 us at ss_cold, against 0.94 us stopped high. A second drain on the bucket, in proportion to its capacitance, gives 0.846 us and 0.858 us.

Detector sink and efficiency
   A sink of a quarter of the comparator's bias diode timed out between 0.306 us at ff_hot and 0.957 us at ss_cold and took the pump to 48.009% at tt and 200 uA. The sink is now an eighth (w=1, l=4), which gives 0.448 us to 0.890 us and 48.045%, and the detector adds about 0.11 uA to the clock generator's idle current.

Comparator
----------

Input pair out of headroom
   The pfet_01v8 threshold of about 1 V puts the tail 1.1 V to 1.25 V above the inputs at 0 V. With strong-inversion loads (W/L 0.25) the mirror node rose so far that the pair went into triode at ff_hot and the comparator bench never saw it switch. The loads are now W/L 0.57 and the pair runs in weak inversion.

Mirror ratios from unequal widths
   Current sources of different widths gave wrong ratios, a tail of 0.97 uA instead of 2 uA and a hysteresis source of 25% of the tail, because of the model's narrow-width threshold terms. Every source is now a copy of one unit, and fractions are set by a longer channel.

Slow decisions at ss_cold
   The first-stage output slewed 0.5 V on about 0.3 uA, and in the high state it rested at the tail through an input device in triode, so a decision took 22 ns to 33 ns at ss_cold in the comparator bench. A replica-biased low clamp and a diode high clamp hold that node near the second-stage threshold, which brought the delay to about 14 ns.

Weak enable switch
   A minimum-size enable switch in the bias leg has about 50 mV of threshold sigma and only 0.15 V of overdrive at ss_cold. One mismatch sample of the comparator bench lost 40% of its bias. The switch is now W=1 L=0.5.

False request at enable
   With vneg already regulated, enable produced a 40 ns false request in the comparator bench, because the tail current reached the first-stage output before the mirror node had charged. A hold capacitor keeps the first stage low and its clamp bias off for about 0.35 us after enable. The input pair's n-well moved from the tail to vdd, which cut the kick into fb at enable from about 18 mV to 4.5 mV.

Ramp rate of the threshold bench
   Ramps of 25 mV/us inflated the hysteresis by about 2 mV through the divider lag and the comparator delay. The threshold ramps are now 10 mV/us.

Benches and measurement
-----------------------

Efficiency read over a fixed window
   The pump bench averaged over a fixed 2 us, and between its two ends the output capacitor can hold up to a packet and a half more or less, which moves the efficiency by up to 3 points. At tt and 200 uA it printed 45.5% on the nominal run and 47.8% to 49.5% on the mismatch samples (run build/work/circuit/base). The post script now reads the mean output, supply current and efficiency between the first and last rising edges of req, which gave 48.1% on the same circuit (run build/work/circuit/s0), and it fails a run with fewer than 10 whole cycles at 200 uA or 4 at 20 uA. At ss_cold and 200 uA the 2 us window held exactly 10 cycles, because up to three windows fire per crossing, so the 200 uA window is now 2.5 us. At ss_cold and 20 uA, four of ten mismatch samples fire two windows per crossing and held 4 or 5 cycles in 6 us, so the 20 uA window is now 7 us.

Ground-switch gate state at the start of the pump bench
   The pump bench set both ground-switch gates to -0.55 vdd, but at ff_hot the operating point of the clock generator has side b's gga high, so its boost node stood at vdd and the gate fell to -1.9 V when that phase ended. At 20 uA side b did not fire before 0.85 us, and once the restorer was widened its first window returned the gate to vss fast enough to lift the boost node to 2.057 V. The pump and disable benches now also set both boost nodes to vss.

Measures of the deck not seen by the control section
   The core bench first computed its leak-in and drv overhead in the control section from ``q_out``, a ``.meas`` of the deck, and ngspice reported that vector as missing, which voided the run. The control section now measures the packet itself with ``meas`` before it uses it.

Planted fault that stopped a run
   Swapped gate phases planted in the top cell, and held to the pump bench's reverse-charge row, left so few loop cycles at ss_cold that the pump measurement failed the run, and the fault check counts a run with no figure as no catch (CI run of commit f4ed46d). The same slip is now planted in the core's schematic and its pin labels, and the core bench's reverse-charge row catches it at every corner (32% to 63%, extracted core).

Second transient in batch mode
   A deck whose .control section ends with ``write`` ran its transient a second time after the section, and the second pass reported every ``param`` measure as failed, which voided the run. Every deck now ends its .control section with ``quit``.

Ground-switch gate set twice in the burst bench
   The first burst bench set the ground-switch gates to -0.55 vdd with .ic while the clock generator's starting state still held gga high, so the first falling edge of gga took a gate to -1.9 V. Its ground switch then never turned fully off, and the next window of that side let charge in from vss and moved only 78.6% of the mean at ff_hot. The bench now fires warm-up windows on both sides and sets no internal node.

Time step forced by the print step
   With a 20 ps print step and no maximum, ngspice took the print step as the maximum step and the core bench took 42 s for 750 ns. A 0.5 ns step took 5 s with the same charge per window.

Trapezoidal ringing
   The trapezoidal rule rang for several steps after each driver edge and showed overshoots of 0.1 V in the pump bench that were not in the circuit. Every configuration sets ``method=gear``.

Direction of the drain current
   ngspice reports a BSIM4 drain current in the direction in which the device conducts, so ``[id]`` has no sign. The reverse-charge measurement saves ``[vds]`` as well and takes the sign from it.

Saved vectors listed by the measurement
   Sourcing a generated file from .control replaced the circuit, and the output of ``shell`` was mangled when it went to the log. The list of vectors now comes from the measurement script through a file of the run folder, as the note on a checkout path with capital letters says.

A side that does not fire
   At 20 uA and ff_hot every window of the pump bench's 6 us fell on one side, and the reverse-charge measurement stopped on the side with no forward charge, which voided the whole run. A side that passes no forward charge in the window now has its reverse charge taken against the mean forward charge of the sides that fired, so its leakage reads as a tiny share and a side that conducts only backward still reads as a large one. The run still fails when neither side fires.

Checkout path with capital letters
   A fresh clone in a folder whose path had capital letters could not run the core, pump, startup or disable bench, because ngspice folds a ``save`` or ``foreach`` line to lower case, the path of the script in its backquotes included, and every pump row read not measured. ngspice keeps the case of lines that begin with ``shell``, ``echo`` or ``write``. Each bench now runs its measurement script on a ``shell`` line that pipes the list of vectors into a file of the run folder, and its ``save`` and ``foreach`` lines read that file back with ``cat``. A redirection with ``>`` on the ``shell`` line was taken by ngspice itself and left the file empty, so the list goes through ``dd``. ``make mixed-case``, part of ``make test``, runs the core bench from a copy of the tree under build/MixedCase.

Pump window at the slowest crossing
   At the crossing with slow transistors, low passives, 1.62 V and -40 C the 200 uA pump run held 8 loop cycles in its 2.5 us window against the 10 that its measurement asks for, so it gave no figures (``make crossings`` at commit b47005a). The window is now set from a cycle count and the longest cycle seen there, 13 cycles of 0.31 us at 200 uA. A run in which req never falls, as at 250 uA where the pump runs without a pause, is read over the whole window and prints zero cycles.

Checkout path with a space
   A clone under a folder named with a space gave every pump row as not measured, because the shell split ``$ROOT`` on the benches' shell lines. The path is now quoted on every shell line, and ``make mixed-case`` runs the core bench from a copy under build/Mixed Case/Disrev.

Load vector of the power-up bench
   The first power-up bench gave no figures, because the measurement listed the load source's current among the vectors to save and the load that rises with the supply is a behavioural source with no such vector. Benches that take no loop figures now ask only for voltages.

continue inside a foreach loop
   Inside a while loop within foreach, ngspice's ``continue`` moves on to the next foreach item, so the clock generator bench skipped every window and printed zero timing. The loop now uses if blocks.

Decks run outside signoff
   A run folder's deck run with plain ngspice, without signoff's startup file (``ngbehavior=hsa``), stopped at ff_hot with "u0 ... is not positive" and moved tt and ss_cold figures by about 0.01 V. Scratch runs point ``SPICE_USERINIT_DIR`` at the run's spice folder.

Model
-----

One window per crossing in the model
   The first fitted model read 11.6 mV above the pump bench at tt and 200 uA (-0.9935 V against -1.0051 V) and its ripple was 50.9 mV against 71.8 mV, because it fired exactly one window per crossing where the transistors fired two (model bench, run build/work/base_tt, core extracted, other blocks schematic). Its comparator switched a fixed delay after vneg crossed a threshold, fitted from steps that start at the centre of the thresholds. In the loop the first packet leaves vneg only 3 mV to 13 mV below the falling threshold, and the load brings it back at 0.5 mV/ns, so the comparator has often not fallen by the next clock edge. Steps from a settled state show that the delay grows with the distance from which a step starts. For 18.3 mV of overdrive the fall takes 10.6 ns from the centre and 14.0 ns from 28 mV above the falling threshold, and after a packet that arrives 15 mV above the rising threshold req does not fall while the load ramps vneg back up (comparator bench at tt with added steps, run build/work/scratch, schematic). The model's comparator now sees vneg through one pole, with a time constant and a transport delay for each direction, fitted from the step of 10 mV at fb and from a new step of one packet, 40 mV from 28 mV beyond the threshold. At tt the fall gets 8.6 ns and 7.3 ns and the rise 4.8 ns and 11.7 ns. With it the model reads within 1.6 mV to 4.4 mV of the pump bench at 200 uA and its ripple within 2.5 mV to 6.0 mV over tt, ss_cold and ff_hot (model bench, runs build/work/model_tt, build/work/model_ss_cold and build/work/model_ff_hot, core extracted, other blocks schematic). It fires 1.75, 2.05 and 2.0 windows per crossing against 1.96, 2.58 and 1.78 on transistors, and its mean output moves by 1.4 mV to 3.8 mV between 20 uA and 200 uA instead of 11 mV to 15 mV (model, the same parameters, run build/work/scratch).

Windows inside a half-period
   The transistors were taken to start a window when req rises inside a half-period. In the pump bench at tt every output-switch window began 3.3 ns or 6.8 ns after a clock edge (run build/work/base_tt, core extracted, other blocks schematic), because each side's request latch is opaque during its own half-period and a request that arrives then waits for the next edge. The shorter windows, 18.8 ns against 22.4 ns, are those that wait for the other side to become idle. The model opens each window a turn-on time after its gate opens, holds it to the end of the half-period, and takes the idle time of the other side from the on-time of the clock generator bench. A window that waited moves the packet of its shorter on-time, which at 20 MHz is still settled to far below 1%.

A divider fault that voids the comparator bench
   A divider tapped one unit too high (tests/cases/faults/divider_tap.patch) moves both thresholds to about -1.2 V. The comparator bench ramps vneg only between -0.97 V and -1.03 V, so it finds no threshold, and the model bench stops with an error instead of failing a row (run build/fault, model bench at tt, ss_cold and ff_hot on a patched copy). The slip would still stop CI, because every comparator row reads not measured, but it is not a clean catch. The planted model fault is therefore divider_width, one lower unit drawn 1.2 um wide, which moves the threshold centre by 17 mV and is caught by model_centre at every corner (run build/dw on a patched copy: -1.0133 V to -1.0135 V). Reversed boost polarity was tried as the model fault as well, and the transistor pump run inside the model bench gave no whole regulation cycle, so that bench also stopped with an error (run build/bp).

Efficiency
----------

Efficiency stretch at tt
   The stretch row asks for 50% at tt and 200 uA, which needs the supply current to fall from 231.9 uA to 222 uA (pump bench of the CI run of commit 55b8069, extracted core, 48.15%). The schematic core gives 49.50% in the same bench, so the layout costs 1.35 points. A core bench at tt with the supply charge integrated per device over one period (schematic, on a copy of the project at commit 978e99a) splits the charge beyond the packet, per window, into 0.68 pC through the drv pull-up for the bottom plate, fly and drv parasitics, 0.64 pC in the two boost drivers and their boost capacitors, and 0.47 pC in the three phase drivers. That is about 23 uA at the 12.8 million windows a second of 200 uA. Output and ground switches cut to 60 um and 80 um gave 49.62% on the schematic, because the boost capacitors were unchanged and the switches were not the main load. Adding boost capacitors cut to 6.2 um and 7.1 um and a 20 um drv pull-down gave 49.80% (pump bench at tt and 200 uA, schematic, same copy). With the 1.35 points of the layout that is about 48.5%, so the row was not reached, and the sizes were not changed. 50% would need about half of the boost and driver charge saved, for example by a lower boost swing or by recycling charge between the two sides.


Supply budget for 50% at tt
   The budget bench (benches/budget.sp, ``signoff sim crossings/crossings.toml budget --corner tt`` at commit fb6f669, run build/w/budget0, core extracted, other blocks schematic) puts every block of the top cell on a supply of its own and reads each current between the first and last rising edges of req at 200 uA. With the output at -1.0045 V, 50% needs the vdd current at or below 223.2 uA. The plan below takes the divider to about 1 uA, which also lowers the core's current by the 4.3 uA that it no longer carries, and the comparator to about half its current. The measured figures after the change are in the entry that follows.

   .. list-table::
      :header-rows: 1

      * - block
        - before (uA)
        - planned (uA)
      * - vref current: the divider, carried by the pump into vneg, and the comparator's bias
        - 5.34
        - 1.41
      * - pump core, packets and overhead
        - 219.04
        - 214.5
      * - phase drivers
        - 5.87
        - 5.87
      * - comparator and bias
        - 4.94
        - 2.5
      * - clock generator
        - 2.75
        - 2.75
      * - all vdd current
        - 232.60
        - 225.6
      * - efficiency at tt, 200 uA
        - 47.99%
        - about 49.5%

   The plan leaves about 2.4 uA to find, about 0.2 pC in each of the 12.8 million windows a second. The earlier size cuts of the switches, boost capacitors and drv pull-down gave 0.3 points on the schematic, and the stretch row is reached only if that much also holds on the extracted core.

Divider units charging fb through the substrate
   Units five times longer (w = 1.41 um, l = 432 um, about 100 kOhm) on the substrate each carry about 65 fF of poly to vss, and that charge was drawn through fb. Between 0.1 MHz and 1 MHz fb fell up to 14% short of the ratio, so the comparator bench read 30 mV to 36 mV of hysteresis, centres down to -1.015 V and a delay of 1.4 us at ss_cold (comparator bench, schematic). With the lower leg and the unit above fb on an isolated p-well tied to vneg, 11 units on each body, fb stayed within about 1% of the ratio, the hysteresis was 17.5 mV to 20.4 mV and the worst centre with mismatch -1.0077 V (comparator bench at the three corners with ten samples each, schematic). The divider then settles in about 2.4 us instead of 0.45 us after a large step on vneg.

Efficiency stretch, three attempts on the extracted core
   The divider at 1.00 uA (the entry above) took the pump from 47.99% to 48.99% at tt and 200 uA, and with the smaller final stage below to 49.06% (pump bench of the CI run of commit d35cd85, core extracted, other blocks schematic). In the same run the transistors' ripple at ff_hot fell from 82 mV to 76 mV while the fitted model's rose to 88.6 mV, so model_ripple read 12.2 mV against its 10 mV, and the divider went back to 20 kOhm units until the model follows it. The final drv stage at 30 um and 20 um instead of 40 um and 30 um saves 0.7 uA in the phase drivers, because the driver charges the final stage's gates in every window, and is kept. A 16 um pull-down with a 7 um output-switch boost capacitor gained only 0.02 points more, took the core's charge at ss_cold to 12.25 pC and left fly 6.15 mV above vss at the end of the charge state, over core_fly_rest, so it was not kept. The comparator on half its current (five tail units, one second-stage unit, a narrower input pair and a capacitor from vneg to the tail) met every comparator row and gave 49.58% at tt with the divider (budget bench at commit c12d737, run build/w/budget3), but at ss_cold the loop then fired 3.4 windows per crossing instead of 2.4, the ripple at 200 uA rose from 60.7 mV to 69.8 mV, and the model read 15.9 mV of ripple below the transistors (run build/w/m2). It was not kept either. A second second-stage unit brought the ss_cold loop back to 2.38 windows per crossing and the model's ripple to within 6.0 mV, at 2.90 uA, but the mean output at 200 uA moved 3.9 mV towards vss, which took back most of the gain: 48.26% at tt (pump bench on a branch of commit fb6f669, core extracted, other blocks schematic), with the worst centre with mismatch 1.5 mV inside its row. It is not in this tree either. The budget bench with the kept final stage at commit ea3ca35 reads, at tt and 200 uA (run build/w/budget1, core extracted, other blocks schematic):

   .. list-table::
      :header-rows: 1

      * - block
        - before (uA)
        - after (uA)
        - with the divider and comparator attempts (uA)
      * - vref current: the divider, carried by the pump into vneg, and the comparator's bias
        - 5.34
        - 5.35
        - 1.34
      * - pump core, packets and overhead
        - 219.04
        - 218.81
        - 214.55
      * - phase drivers
        - 5.87
        - 5.21
        - 5.11
      * - comparator and bias
        - 4.94
        - 4.93
        - 2.75
      * - clock generator
        - 2.75
        - 2.75
        - 2.69
      * - all vdd current
        - 232.60
        - 231.70
        - 225.09
      * - efficiency at tt, 200 uA
        - 47.99%
        - 48.18%
        - 49.58%

   The stretch row needs about 223.2 uA, 8.5 uA less than the kept circuit. The divider and comparator attempts give 6.6 uA of it once the model follows the loop with them at ss_cold and ff_hot (its comparator is fitted from steps that do not show the longer fall after a packet in the loop). The rest has to come from the four gate-phase drivers, which are sized for the 0.35 pF of a final stage but drive boost-driver inputs of about 30 fF, from the clock generator's delay cells, which draw a crowbar current on each slow edge, and from the boost drivers. Each of those moves the guards of the clock generator, which are 1.28 ns against 1 ns at ff_hot.

Layout
------

The figures in this section come from the core bench on the extracted core, with the driver and the clamp as schematics.

Drain and source strips swapped against the schematic
   The first layout joined the strips at both ends of every device to its lower bus, whichever terminal that bus carried. On eight devices of each side this gave the drain the larger share against the schematic's ad and as: three of the final-stage pfet's strips on drv where the schematic states two, seven of the ground switch's on fly where it states six, and the wider share of each well switch and of the ground-switch restorer on the well or the gate. The schematic's source now takes the end strips on whichever bus it lies, and the layout script stops when a stated ad, as, pd or ps differs from the drawn strips. The overhead at tt fell from 11.73% to 11.60% and the charge per window stayed at 16.09 pC (runs build/work/core_before and build/work/variants/run_noring). The ground switch, its n-well switch on vss and its restorer now put the end strips on vss, so about 6 um2 more of vss diffusion lies in the n-well, nw lags a rising fly a little more, and the largest forward bias in the pump bench at 200 uA (fly into nw) rose from 0.207 V to 0.231 V at tt and from 0.191 V to 0.220 V at ff_hot, against the 0.35 V of its row. The efficiency moved from 48.15% to 48.12% at tt and from 42.77% to 42.76% at ff_hot. These pump figures include the plate ring below (core extracted, other blocks schematic, runs build/work/before_tree/build/pump_before and build/work/pump_after at tt, build/work/before_tree/build/pump_ff_before and build/work/pump_ff_after at ff_hot).

Substrate far from the flying plates
   Each bottom plate swings from vss to vdd with about 0.15 pF to the substrate, and the nearest substrate tap stood about 100 um away. A vss tap ring now surrounds each plate, 0.5 um outside its metal3. The fringe from the plate's edge to the ring's metal1 adds about 14 fF to drv (160.3 fF to vss against 146.7 fF), and the overhead at tt rose from 11.60% to 11.76% with the charge per window unchanged (runs build/work/variants/run_noring and build/work/core_after).

Metal1 block at the park straps
   Joining each park's vss bus to the vss strap with solid metal1 made a block over 3 um wide, and the KLayout deck (m1.3ab) and Magic (met1.3a, met1.3b) then asked 0.28 um to the drain strips. Each park is joined by one narrow strap down its gate pad.

N-well load of the park row
   Widening the whole ground-switch n-well over the park row added 10.6 fF from nw to vss, and fly rose 0.022 V further above the n-well at the end of a window at tt. The well now steps up only over the parks, 53.1 fF against 46.0 fF without them, and the largest forward bias in regulation is 0.248 V at tt and 200 uA against 0.231 V before (pump bench, extracted core, other blocks schematic).

Flying capacitance counted twice by the extraction
   Magic adds 845 fF between fly and drv of each side, its metal4-over-metal3 value across the whole plate, although the capm plate tied to metal4 lies between the two metals and the MiM model already counts that area. With it the charge per window at ss_cold reads 13.74 pC, and without it 13.24 pC (runs build/core-without-overlap/extracted and build/core-without-overlap/stripped). The benches keep the netlist as Magic writes it, and ``make core-without-overlap`` gives the core's figures without the two capacitors. The full set of figures is in the section Plate overlap counted twice of Drawn pump core.
