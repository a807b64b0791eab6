Stress in regulation, attempt 3: slower drv pull-up
===================================================

Rows stress and disable_stress, at most 1.98 V across the gate or the channel of any core or clamp transistor.

The drv pull-up was cut from 80 um to 40 um, so drv rises more slowly and lifts the ground-switch boost node less. The lift by the drv edge fell from 77 mV to 45 mV above vdd in the pump bench at ff_hot and 200 uA (schematic, runs build/work/circuit/base_ff and build/work/circuit/x4). The change is kept. The rows still read 2.043 V in regulation and 2.047 V while enable falls at ff_hot (CI run of commit f4ed46d, core extracted, other blocks schematic), and 2.044 V and 2.046 V in the CI run of commit ae325c0. What remains is the Miller overshoot of every fast inverter output in the core and at the driver outputs, about 60 mV to 65 mV above a 1.98 V supply (bo, bg, ggi, drv and gta_in), which no sizing of these stages removes without slowing the edges that the guards of the clock generator are timed against. The rows are therefore recorded as out of reach and stay printed as unmet.
