* output capacitor, 20 units of 20 pF, met3 bottom plate on vss

.subckt outcap vneg vss
xc1 vneg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc2 vneg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc3 vneg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc4 vneg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc5 vneg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc6 vneg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc7 vneg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc8 vneg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc9 vneg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc10 vneg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc11 vneg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc12 vneg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc13 vneg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc14 vneg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc15 vneg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc16 vneg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc17 vneg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc18 vneg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc19 vneg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc20 vneg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
.ends outcap
