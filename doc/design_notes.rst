Design notes
============

Each entry is a failure met while the circuit and its benches were built, with its cause and the fix. Every figure here comes from a schematic simulation with the bench that the entry names, as the circuit stood at the time.

Pump core
---------

Cold operating point of the core
   The operating point that ngspice finds with only vneg held at -1.0 V leaves the flying nodes near -0.5 V and the ground-switch gates at vss, a state that the core never reaches in operation. In the pump bench the first window from that state put 2.6 V across a ground switch and forward-biased its restorer at ss_cold. The pump and disable benches now start from the regulated state, with the flying nodes at vss, the ground-switch gates at -0.55 vdd and the clamp gate at vneg, and they discard the first 0.3 us.

Boost nodes lifted above vdd at ff_hot
   The drv edge rises in about 0.13 ns at ff_hot, because its pmos charges only parasitics before the ground switch turns on. The overlap capacitance of the 120 um ground switch then couples fly into its gate and through the boost capacitor into the boost driver's output, which rose 0.19 V above vdd in the pump bench. The boost drivers were made three times stronger, which halved the overshoot. About 80 mV remains at ff_hot, where vdd itself is at the 1.98 V rating, so the row ``stress`` is still open there.

Output clamp undone by its own pull-down
   The first clamp held its gate at vneg through an nmos whose gate sat at vss. When enable fell in regulation in the disable bench, the capacitor from the disable edge lifted the clamp gate, but that pull-down still had 1 V of drive and returned the gate to vneg within 40 ns, so vneg drifted up under the load to +0.36 V. The pull-down gate now has a small capacitor from the disable edge of its own, which takes it about 0.33 vdd below vss while vneg is still low, and a weak pmos restores it only while vneg is below vss.

Clamp keeper too weak at ss_cold
   With a 20 um long keeper from vref, the clamp gate rose at 0.03 V/us at ss_cold in the disable bench, and vneg reached +0.8 V under 200 uA. The keeper pair is now 0.5 um long. The keeper runs from vref rather than vdd, so the disabled gate sits near 1.2 V at every corner and the pull-down gate, at most about 0.65 V below vss, never sees more than 1.98 V.

Floating keeper node
   The node between the two keeper pmos was left with no capacitance of its own, and ngspice took it to -24 V on the disable edge in the disable bench. A 4 um square MiM to vss holds it.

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
   Sourcing a generated file from .control replaced the circuit, and the output of ``shell`` was mangled. The deck now takes the list of vectors from the measurement script through backquote substitution in its ``save`` and ``write`` lines.

A side that does not fire
   At 20 uA and ff_hot every window of the pump bench's 6 us fell on one side, and the reverse-charge measurement stopped on the side with no forward charge, which voided the whole run. A side that passes no forward charge in the window now has its reverse charge taken against the mean forward charge of the sides that fired, so its leakage reads as a tiny share and a side that conducts only backward still reads as a large one. The run still fails when neither side fires.
