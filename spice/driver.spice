* tapered buffer from a clkgen phase to a core input, non-inverting

.subckt driver in out vdd vss

* first stage, about 6 fF of input so clkgen logic drives it directly
xmp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* second stage, taper 4, two fingers; drives a core final stage of about 0.35 pF
xmp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.18 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

.ends driver
