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

All figures are from the schematic (no part is drawn yet), from `signoff run signoff/negpump.toml` on the three corners, and each names its bench. Worst is the worst value over the corners and loads that the row covers.

| row | limit | worst | where | bench |
|---|---|---|---|---|
| mean output, 20 and 200 uA | -1.10 V to -0.90 V | -1.010 V (range -1.010 V to -1.003 V) | ff_hot, 20 uA | pump |
| mean output, 10 mismatch samples per corner and load | -1.10 V to -0.90 V | -1.022 V (range -1.022 V to -1.000 V) | ss_cold, 20 uA | pump |
| reverse charge per cycle, 200 uA | at most 5% | 0.0029% | ff_hot | pump |
| efficiency, 200 uA | at least 38% | 41.6% (53.0% at ss_cold, 45.5% at tt) | ff_hot | pump |
| ripple, 20 and 200 uA | at most 150 mV | 81 mV | ff_hot, 200 uA | pump |
| start-up to 90%, 200 uA | at most 5 us | 1.15 us (0.84 us at tt) | ss_cold | startup |
| idle supply current | at most 30 uA | 5.3 uA | tt, 20 uA | pump |
| efficiency, stretch | at least 50% | 45.5%, missed | tt | pump |
| ripple, stretch | at most 80 mV | 67 mV | tt | pump |
| model against transistors | at most 40 mV | not built yet | | |
| largest gate or channel voltage in regulation | at most 1.98 V | 2.057 V, missed (1.88 V at tt) | ff_hot | pump |
| output-switch p-well to deep n-well | at most 5.0 V | 3.93 V | ff_hot | pump |
| output after enable falls in regulation | -0.1 V to 0.1 V | +0.020 V | ss_cold | disable |
| reverse charge of the core alone, output at -1.0 V | at most 5% | 0.0045% | ff_hot | core |

The rows below the stretch rows are the project's own, set from the budgets of the plan. The block benches add rows for the clock generator (dead time 2.67 ns to 4.44 ns, guards at least 1.27 ns, on-time at least 13.8 ns), the comparator (10 mV overdrive delay at most 14.0 ns, supply at most 6.5 uA, hysteresis 16.5 mV to 19.5 mV at vneg, threshold centre -0.996 V) the core (at least 13.4 pC per window at -1.0 V) and the clock generator driving the core after pauses in the request (every window within 2% of the mean), all met on the schematic. Two planted faults in the core are caught by the fault check. The full table with every corner is written by each run to build/signoff/negpump/spec/table.md.

## Ports

| port | direction | range | function |
|---|---|---|---|
| vdd | supply | 1.62 V to 1.98 V | every block and the deep n-wells |
| vss | ground | 0 V | ground and substrate |
| vneg | output | -1.0 V, 20 uA to 200 uA | regulated negative rail, clamped near vss while en is low |
| vref | input | 1.2 V | top of the feedback divider (about 5 uA), comparator bias (about 0.35 uA) and the disabled level of the clamp gate |
| clk | input | 20 MHz, 0 to vdd, 45% to 55% duty | pump clock |
| en | input | 0 to vdd | high enables the pump and the comparator |

## Blocks

| cell | file | contents |
|---|---|---|
| clkgen | spice/clkgen.spice | req and en latches per half-period, RC delay cells with long-channel sense inverters, nested gate-control and ground-switch phases |
| driver | spice/driver.spice | two-stage tapered buffer, six instances |
| pumpcore | spice/pumpcore.spice | final drv stages, flying capacitors, output and ground switches with bulk switches, boost capacitors and restoring devices, output clamp |
| divider | spice/divider.spice | 22 equal res_high_po units with MiM compensation across both legs |
| comparator | spice/comparator.spice | PMOS input pair at vss in weak inversion, bias from vref, hysteresis by a steered current, CMOS output |
| outcap | spice/outcap.spice | 20 units of 20 pF MiM, met3 plate on vss |

The top cell `negpump` in spice/negpump.spice wires the blocks. The pump core has a vref port, which the plan did not list, for the keeper of its output clamp.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the development machines and in CI. It runs the benches in benches/ at the three corners of the specification (tt at 1.8 V and 27 C, ss_cold at 1.62 V and -40 C with resistors and capacitors high, ff_hot at 1.98 V and 125 C with resistors and capacitors low), with ten fixed-seed mismatch samples for the mean output, and holds each figure to the specification in signoff/negpump.limits.toml and to the project's own rows in signoff/negpump.toml. The drawn pump core is judged in signoff/pumpcore.toml. The last line of its output is the verdict, and only SIGNOFF PASS is signed off. Every item that is not met yet, and every part of the specification that is not built yet, is listed in signoff/pending with its reason, and CI prints that list.

## Use

| command | what it does |
|---|---|
| `make` | the pump bench at the typical corner, both loads |
| `make test` | the unit tests of the measurement scripts, then `signoff run` on every configuration in signoff/ |

`make test` is the test command, and `.ci/run` installs what it needs and calls it.

The measurement scripts in scripts/ are product code. `reverse_charge.py` finds the output transistors in the netlist of each run by their connectivity and integrates their forward and reverse charge, and `pump_figures.py` gives the windows per crossing, the idle supply current and the peak device stress. Their tests are in tests/.

## Documents

- doc/design_review.rst: the review of the plan, with the test or run that covers each finding
- doc/design_notes.rst: the design failures met so far, with cause and fix
