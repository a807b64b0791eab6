.subckt divider vref fb vneg vss

* the lower leg and the unit above fb lie on an isolated p-well tied to vneg, the other eleven units on the substrate.
* each unit has about 65 fF of poly to the well below it. with all 22 on the substrate, the charge for that
* capacitance came through fb and left fb up to 14% short of the ratio between 0.1 and 1 MHz. with the split, fb
* stays within about 1% of it at every frequency.

* upper leg, twelve 100 kOhm units of 609 um2 each, 1 uA at tt and about 0.08% unit mismatch
xupper1 vref upper1 vss sky130_fd_pr__res_high_po w=1.41 l=432
xupper2 upper1 upper2 vss sky130_fd_pr__res_high_po w=1.41 l=432
xupper3 upper2 upper3 vss sky130_fd_pr__res_high_po w=1.41 l=432
xupper4 upper3 upper4 vss sky130_fd_pr__res_high_po w=1.41 l=432
xupper5 upper4 upper5 vss sky130_fd_pr__res_high_po w=1.41 l=432
xupper6 upper5 upper6 vss sky130_fd_pr__res_high_po w=1.41 l=432
xupper7 upper6 upper7 vss sky130_fd_pr__res_high_po w=1.41 l=432
xupper8 upper7 upper8 vss sky130_fd_pr__res_high_po w=1.41 l=432
xupper9 upper8 upper9 vss sky130_fd_pr__res_high_po w=1.41 l=432
xupper10 upper9 upper10 vss sky130_fd_pr__res_high_po w=1.41 l=432
xupper11 upper10 upper11 vss sky130_fd_pr__res_high_po w=1.41 l=432
xupper12 upper11 fb vneg sky130_fd_pr__res_high_po w=1.41 l=432

* lower leg, ten units of the same size
xlower1 fb lower1 vneg sky130_fd_pr__res_high_po w=1.41 l=432
xlower2 lower1 lower2 vneg sky130_fd_pr__res_high_po w=1.41 l=432
xlower3 lower2 lower3 vneg sky130_fd_pr__res_high_po w=1.41 l=432
xlower4 lower3 lower4 vneg sky130_fd_pr__res_high_po w=1.41 l=432
xlower5 lower4 lower5 vneg sky130_fd_pr__res_high_po w=1.41 l=432
xlower6 lower5 lower6 vneg sky130_fd_pr__res_high_po w=1.41 l=432
xlower7 lower6 lower7 vneg sky130_fd_pr__res_high_po w=1.41 l=432
xlower8 lower7 lower8 vneg sky130_fd_pr__res_high_po w=1.41 l=432
xlower9 lower8 lower9 vneg sky130_fd_pr__res_high_po w=1.41 l=432
xlower10 lower9 vneg vneg sky130_fd_pr__res_high_po w=1.41 l=432

* compensation in 0.4 pF units, 5 across the upper leg and 6 across the lower leg to match 12:10.
* kept at 4.4 pF when the units went to 100 kOhm, so the comparator input and the poly at fb cost about 1% of the
* ratio on fast edges. a fifth of it would keep the old 0.45 us time constant but leave fb about 5% short.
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
* p-well of the eleven units to its deep n-well, about 27 um by 441 um at 1 V reverse. the deep n-well and its ring
* are tied to vss, because vneg never rises more than about 0.1 V above vss and the divider then needs no supply.
cwell vneg vss 3.5p

.ends divider
