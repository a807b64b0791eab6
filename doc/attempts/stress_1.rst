Stress in regulation, attempt 1: stronger boost drivers
=======================================================

Rows stress and disable_stress, at most 1.98 V across the gate or the channel of any core or clamp transistor.

When the drv edge lifts fly, the ground switch's overlap and n-well capacitance lift its gate, and the boost capacitor carries the lift into the boost driver's output, above a supply that is itself 1.98 V at ff_hot. The boost drivers were made three times stronger. The peak in the pump bench at ff_hot and 200 uA fell from 2.17 V to 2.06 V (schematic, design notes "Boost nodes lifted above vdd at ff_hot"). The change is kept.
