# Disrev: regulated -1.0 V rail generator on SKY130

Disrev is hard IP that generates a regulated -1.0 V rail from a single 1.62 V to 1.98 V supply, so that an analog multiplexer can pass signals below ground. It delivers 20 uA to 200 uA. The converter is a cross-coupled 1:-1 charge pump with two 20 pF MiM flying capacitors and a 400 pF MiM output capacitor, regulated by pulse skipping. Each output switch sits in its own p-well in deep n-well with a bulk-switch pair, and a separate gate-control phase turns it on through a small boost capacitor only after its flying node has fallen, and off again before the node rises. This removes the reversion loss of the plain cross-coupled pump. A hysteretic comparator on a res_high_po divider from the 1.2 V reference gates the 20 MHz clock.

What stays of the cross-coupled pump is its pair of antiphase branches: side a transfers while clk is high and side b while it is low, and a window opens only when the other side is idle. In the plain circuit (Improved Dual Phase Cross-Coupled Charge Pump Techniques for Selectable Multi-Output DC-DC Converters, L.-J. Lin, 2007, section 3.3.2) each switch gate is driven from the other side's flying node. That drive is gone. Under pulse skipping the other side's node is stale, since it holds whatever its last window left, so a ground switch gated from it barely conducts at ss_cold and sees about 2.7 V gate to channel at ff_hot (case R1 of the design review). Each output switch and each ground switch is instead driven by a phase of its own from the clock generator, through a boost capacitor, and the nesting of those phases inside the transfer window is what removes the reversion loss.

```
 clk ──┐        pha,phb ─ driver ─┐      drv_a ─┤├─ fly_a ─┬─ Mo_a ─┐
 en  ──┤ clkgen gta,gtb ─ driver ─┤ pumpcore    Mg_a to vss ┘        ├─ vneg ─ outcap
 req ──┘        gga,ggb ─ driver ─┘      drv_b ─┤├─ fly_b ─┬─ Mo_b ─┘
                dis ──────────────────── clamp   Mg_b to vss ┘
 vref ── divider ── fb ── comparator ── req
```

## Results

The figures below come from the CI run of `signoff run signoff/negpump.toml` at commit aec4bea on a clean clone, at the three corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C) and ff_hot (1.98 V, 125 C), and at no supply or temperature between them. Every bench simulated the pump core as extracted from its layout in that run and every other block from its schematic with estimated wire loads, so each figure is marked core extracted, other blocks schematic. The model rows hold the real-number model, fitted at each corner from the block benches of the same run, to the pump bench on transistors. Worst is the worst value over the corners and loads that the row covers. The start-up rows come from a power-up: vdd and vref ramp from zero over 10 us with en low, the clock comes from a gate on the ramping supply, the load rises with vdd to 200 uA at 1.62 V, and en rises 0.32 us after the ramp.

| row | limit | worst | where | bench |
|---|---|---|---|---|
| mean output, 20 and 200 uA | -1.10 V to -0.90 V | -1.011 V (range -1.011 V to -1.004 V) | ff_hot, 20 uA | pump |
| mean output, 10 mismatch samples per corner and load | -1.10 V to -0.90 V | -1.021 V (range -1.021 V to -0.999 V) | 20 uA | pump |
| reverse charge per cycle, 200 uA | at most 5% | 0.0033% | ff_hot | pump |
| efficiency, 200 uA | at least 38% | 42.9% (53.2% at ss_cold, 48.2% at tt) | ff_hot | pump |
| ripple, 20 and 200 uA | at most 150 mV | 81 mV | ff_hot, 200 uA | pump |
| start-up to 90% after a power-up, 200 uA | at most 5 us | 1.27 us (0.95 us at tt) | ss_cold | startup |
| idle supply current | at most 30 uA | 5.4 uA | tt, 20 uA | pump |
| efficiency, stretch | at least 50% | 48.2%, missed | tt | pump |
| ripple, stretch | at most 80 mV | 72 mV | tt | pump |
| model against transistors, mean output at 200 uA | at most 40 mV | 5.7 mV (0.1 mV to 5.7 mV), model against transistors | ss_cold | model |
| model ripple against transistors, 200 uA | at most 10 mV | 9.3 mV (4.4 mV to 9.3 mV), model against transistors | ff_hot | model |
| mean output at 250 uA, load margin | -1.10 V to -0.90 V | -1.005 V (range -1.005 V to -1.003 V) | ff_hot | pump |
| start-up to 90% after a power-up, budget | at most 1.5 us | 1.27 us | ss_cold | startup |
| highest output from enable to regulation, 200 uA | at most 0.1 V | +7.7 mV (+6.4 mV at tt) | ff_hot | startup |
| highest output with the clock held low after enable, stopped for 2 us in regulation and restarted | at most 0.1 V | +7.9 mV | ff_hot | clock |
| mean output 1 us after the clock restarts | -1.10 V to -0.90 V | -1.014 V (range -1.014 V to -1.012 V) | ff_hot | clock |
| largest gate or channel voltage in regulation | at most 1.98 V | 2.044 V, out of reach (1.79 V at ss_cold) | ff_hot, 20 uA | pump |
| largest gate or channel voltage through the power-up and start-up | at most 1.98 V | 2.061 V, missed (1.87 V at tt) | ff_hot | startup |
| largest gate or channel voltage through the clock bench | at most 1.98 V | 2.062 V, missed (1.87 V at tt) | ff_hot | clock |
| largest gate or channel voltage while enable falls | at most 1.98 V | 2.042 V, out of reach | ff_hot | disable |
| largest body-junction forward bias in regulation | at most 0.35 V | 0.247 V | tt, 200 uA | pump |
| largest body-junction forward bias through the power-up and start-up | at most 0.35 V | 0.453 V, missed (0.395 V at tt) | ss_cold | startup |
| largest body-junction forward bias through the clock bench | at most 0.35 V | 0.439 V, missed (0.423 V at tt) | ss_cold | clock |
| largest body-junction forward bias while enable falls | at most 0.35 V | 0.243 V | tt, 200 uA | disable |
| output-switch p-well to deep n-well | at most 5.0 V | 3.93 V | ff_hot | pump |
| output 2.5 us after enable falls, and its peak | -0.1 V to 0.1 V, peak at most 0.1 V | +0.008 V, peak +0.008 V | ff_hot, 200 uA | disable |
| reverse charge of the core alone, output at -1.0 V | at most 5% | 0.0041% | ff_hot | core |

The limit of 0.35 V on forward bias is where the kit's diode models pass 1 uA at 125 C through the largest body junction of the core. The rows below the stretch rows are the project's own, set from the budgets of the plan. The two stress rows marked out of reach carry three recorded attempts each (doc/attempts) and stay printed as unmet. The start-up and clock rows that miss are open in signoff/pending with their attempts: after enable, the forward bias comes from the wells of the core at the first windows while vneg is near vss, and before enable, at ss_cold, from the clamp p-well while the load lifts vneg during the ramp. The block benches add rows for the clock generator (dead time 2.69 ns to 4.49 ns, guards at least 1.28 ns, on-time at least 13.8 ns, a stopped clock parks the pump 0.45 us to 0.89 us after its last edge), the comparator (10 mV overdrive delay at most 14.0 ns, supply at most 6.5 uA, hysteresis 16.5 mV to 19.5 mV at vneg, threshold centre -1.004 V to -0.994 V over 10 mismatch samples at each corner), the core (at least 13.7 pC per window at -1.0 V with one window on each side every 150 ns, and less than 12 pC at ss_cold with windows back to back at 20 MHz; of which about 0.5 pC come from an overlap capacitance that the extraction counts twice, see doc/layout.rst) and the clock generator driving the core after pauses in the request, all met in the same run. The drawn core is also judged alone in signoff/pumpcore.toml, which passed DRC in the kit's KLayout deck and Magic's full rules, LVS and its reverse-charge row in that CI run. Four planted faults were caught by the fault checks of the same run, whose whole CI took 31 minutes on 8 cores while other simulations shared the machine. The crossing table doc/crossings.rst is from commit c3048c8 and was not repeated for this tree (signoff/pending). The full table with every corner is written by each run to build/signoff/negpump/spec/table.md.

## Ports

| port | direction | range | function |
|---|---|---|---|
| vdd | supply | 1.62 V to 1.98 V | every block and the deep n-wells |
| vss | ground | 0 V | ground and substrate |
| vneg | output | -1.0 V, 20 uA to 200 uA | regulated negative rail, clamped near vss while en is low |
| vref | input | 1.2 V | top of the feedback divider (about 5 uA), comparator bias (about 0.35 uA) and the disabled level of the clamp gate |
| clk | input | 20 MHz, 0 to vdd, 45% to 55% duty | pump clock |
| en | input | 0 to vdd | high enables the pump and the comparator; must stay low until vdd is at least 1.62 V and vref has settled |

## Blocks

| cell | file | contents |
|---|---|---|
| clkgen | spice/clkgen.spice | req latches per half-period, RC delay cells with long-channel sense inverters, nested gate-control and ground-switch phases, a clock-activity detector that parks the pump like en low when the clock stops, clamp release at the first transfer window, ground-switch phases held high until that window has ended |
| driver | spice/driver.spice | two-stage tapered buffer, six instances |
| pumpcore | spice/pumpcore.spice, layout/pumpcore.py | final drv stages, flying capacitors, output and ground switches with their well switches, boost capacitors, boost drivers and gate restorers, parks that hold each flying node and ground-switch gate near vss while idle; drawn |
| clamp | spice/clamp.spice | output clamp in its own p-well, its gate moved by capacitors from the release edges, keeper to vref, and a diode-connected copy that holds vneg within a threshold of vss while the supply is too low for the keeper |
| divider | spice/divider.spice | 22 equal res_high_po units with MiM compensation across both legs |
| comparator | spice/comparator.spice | PMOS input pair at vss in weak inversion, bias from vref (also the clock-activity detector's), hysteresis by a steered current, CMOS output |
| outcap | spice/outcap.spice | 20 units of 20 pF MiM, met3 plate on vss |

The top cell `negpump` in spice/negpump.spice wires the blocks. The output clamp is a cell of its own, beside the core, so that the drawn core holds exactly the pump devices. The clamp's keeper takes its disabled gate level from vref.

## Layout

The pump core is drawn by layout/pumpcore.py, a klayout.db script run by `make layout`, which writes build/gds/pumpcore.gds. One side is drawn once and placed twice, side b mirrored about the centre line, and the flying capacitors sit on the outside with nothing under their plates. doc/layout.rst describes the floorplan, the routing of the flying nodes, the wells and the ports. Every bench of both configurations simulates the core as Magic extracts it (capacitance only) from that GDS in the same run, and the other blocks as schematics with estimated wire loads.

![drawn pump core](doc/pumpcore_layout.png)

| area | um2 | source |
|---|---|---|
| pump core, drawn | 28,548 | pumpcore.area_um2, extracted layout, CI run of commit aec4bea |
| output capacitor, 20 MiM plates of 100 um in a 5 by 4 array with 2 um gaps | about 207,000 | estimate |
| clock generator, drivers, clamp, divider and comparator | about 25,000 | estimate: device and resistor area from the netlists, three times for spacing and wiring, MiM area plus 20% |
| whole IP | about 261,000 | estimate |

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the development machines and in CI. It runs the benches in benches/ at the three corners of the specification (tt at 1.8 V and 27 C, ss_cold at 1.62 V and -40 C with resistors and capacitors high, ff_hot at 1.98 V and 125 C with resistors and capacitors low), with ten fixed-seed mismatch samples for the mean output and the comparator's threshold centre, and holds each figure to the specification in signoff/negpump.limits.toml and to the project's own rows in signoff/negpump.toml. The drawn pump core is judged in signoff/pumpcore.toml. The last line of its output is the verdict, and only SIGNOFF PASS is signed off. Every item that is not met yet, and every part of the specification that is not built yet, is listed in signoff/pending with its reason, and CI prints that list.

## Use

| command | what it does |
|---|---|
| `make` | the pump bench at the typical corner, both loads, without mismatch samples (about a minute) |
| `make pump-mismatch` | the same with the ten mismatch samples of each load |
| `make layout` | draws the pump core into build/gds/pumpcore.gds |
| `make snapshot` | renders doc/pumpcore_layout.png from the GDS |
| `make test` | the unit tests of the measurement scripts and the layout reader, the layout, the core bench from a copy of the tree under a path with capital letters and a space (`make mixed-case`), then `signoff run` on every configuration in signoff/ |
| `make tied-high` | the power-up with en tied to vdd through 10 kOhm at the three corners, outside CI |
| `make ramps` | the power-up with the supply ramped over 1 us and over 100 us at tt, outside CI |
| `make core-without-overlap` | the core bench at each corner on the extracted netlist and on a copy without the plate overlap that the extraction counts twice, outside CI |
| `make crossings` | every bench at the eight crossing corners of crossings/crossings.toml, outside CI, and the table doc/crossings.rst |
| `make load-steps` | load steps between 20 uA and 200 uA over 4 ms in the fitted model at each corner, outside CI, into doc/load_steps.csv and doc/load_steps.png |
| `make efficiency-sweep` | efficiency against load from 1 uA to 250 uA in the fitted model at each corner, with the pump bench of the last sign-off run marked, outside CI, into doc/efficiency.csv and doc/efficiency.png |
| `make noise` | a .noise estimate of the divider at the comparator input at each corner, outside CI |
| `make datasheet` | the characteristics table and plots of doc/datasheet.rst from the last `make signoff` and `make crossings`, which it does not run |

`make test` is the test command, and `.ci/run` installs what it needs and calls it.

The real-number model is model/negpump.sv with its testbench model/bench.sv. `model_fit.py` fits its parameters from the figures of the core, comparator, clock generator and output-capacitor benches, and `model_bench.py` is the sign-off bench `model`, which runs those benches and the pump bench on the netlists of each corner, fits the model, runs it in Icarus Verilog and prints its agreement with the transistors. The plots and sweeps need matplotlib (requirements-docs.txt), which CI does not install.

The measurement scripts in scripts/ are product code. `reverse_charge.py` finds the output transistors in the netlist of each run by their connectivity and integrates their forward and reverse charge, and `pump_figures.py` gives the windows per crossing, the idle supply current and the peak device stress. Their tests are in tests/.

## Documents

- doc/datasheet.rst: the datasheet, with the electrical characteristics over corners, crossings and mismatch
- doc/design_review.rst: the review of the plan, with the test or run that covers each finding
- doc/design_notes.rst: the design failures met so far, with cause and fix
- doc/layout.rst: the drawn pump core
- doc/crossings.rst: the crossing runs, generated by `make crossings`
