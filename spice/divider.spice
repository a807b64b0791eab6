.subckt divider vref fb vneg vss

* upper leg, twelve 20 kOhm units of 120 um2 each for about 0.2% unit mismatch
xupper1 vref upper1 vss sky130_fd_pr__res_high_po w=1.41 l=85.6
xupper2 upper1 upper2 vss sky130_fd_pr__res_high_po w=1.41 l=85.6
xupper3 upper2 upper3 vss sky130_fd_pr__res_high_po w=1.41 l=85.6
xupper4 upper3 upper4 vss sky130_fd_pr__res_high_po w=1.41 l=85.6
xupper5 upper4 upper5 vss sky130_fd_pr__res_high_po w=1.41 l=85.6
xupper6 upper5 upper6 vss sky130_fd_pr__res_high_po w=1.41 l=85.6
xupper7 upper6 upper7 vss sky130_fd_pr__res_high_po w=1.41 l=85.6
xupper8 upper7 upper8 vss sky130_fd_pr__res_high_po w=1.41 l=85.6
xupper9 upper8 upper9 vss sky130_fd_pr__res_high_po w=1.41 l=85.6
xupper10 upper9 upper10 vss sky130_fd_pr__res_high_po w=1.41 l=85.6
xupper11 upper10 upper11 vss sky130_fd_pr__res_high_po w=1.41 l=85.6
xupper12 upper11 fb vss sky130_fd_pr__res_high_po w=1.41 l=85.6

* lower leg, ten units of the same size
xlower1 fb lower1 vss sky130_fd_pr__res_high_po w=1.41 l=85.6
xlower2 lower1 lower2 vss sky130_fd_pr__res_high_po w=1.41 l=85.6
xlower3 lower2 lower3 vss sky130_fd_pr__res_high_po w=1.41 l=85.6
xlower4 lower3 lower4 vss sky130_fd_pr__res_high_po w=1.41 l=85.6
xlower5 lower4 lower5 vss sky130_fd_pr__res_high_po w=1.41 l=85.6
xlower6 lower5 lower6 vss sky130_fd_pr__res_high_po w=1.41 l=85.6
xlower7 lower6 lower7 vss sky130_fd_pr__res_high_po w=1.41 l=85.6
xlower8 lower7 lower8 vss sky130_fd_pr__res_high_po w=1.41 l=85.6
xlower9 lower8 lower9 vss sky130_fd_pr__res_high_po w=1.41 l=85.6
xlower10 lower9 vneg vss sky130_fd_pr__res_high_po w=1.41 l=85.6

* compensation in 0.4 pF units, 5 across the upper leg and 6 across the lower leg to match 12:10.
* 4.4 pF in all keeps the comparator input to about 2% of the ratio on fast edges.
* top plates on fb, bottom plates on the low-impedance nets
xcupper1 fb vref sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcupper2 fb vref sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcupper3 fb vref sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcupper4 fb vref sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcupper5 fb vref sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xclower1 fb vneg sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xclower2 fb vneg sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xclower3 fb vneg sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xclower4 fb vneg sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xclower5 fb vneg sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xclower6 fb vneg sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* estimates until the block is drawn, bottom plates at 1.5% of the mim value and the fb wire
cbottom_upper vref vss 30f
cbottom_lower vneg vss 36f
cwire_fb fb vss 5f

.ends divider
