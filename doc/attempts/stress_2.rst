Stress in regulation, attempt 2: smaller ground switch
======================================================

Rows stress and disable_stress, at most 1.98 V across the gate or the channel of any core or clamp transistor.

The ground switch was cut from 120 um to 80 um, which lowers the overlap capacitance that couples the fly edge into its gate. The pump bench at ff_hot and 200 uA gave 2.047 V (schematic). The change was not kept, because it left the peak above the limit and cost drive at ss_cold.
