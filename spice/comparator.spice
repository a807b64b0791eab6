.subckt comparator fb vref en req nbias vdd vss

* bias current from vref
* about 1.9 MOhm in four 480 um strips of 0.35 um poly, 0.34 uA from vref at tt
xres1 vref bias1 vss sky130_fd_pr__res_high_po w=0.35 l=480
xres2 bias1 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=480
xres3 bias2 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=480
xres4 bias3 bias4 vss sky130_fd_pr__res_high_po w=0.35 l=480
* the enable switch has only about 0.15 V of overdrive at ss_cold, so it is wider and longer than a
* logic device to keep its resistance and mismatch out of the bias current
xbias_switch nbias en bias4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak inversion, low vgs leaves most of vref across the resistor
xbias_diode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* copy of the diode, 1:1
xbias_mirror pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* unit pmos, every pmos current source is a copy of it
xpbias_diode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum size, off while enabled
xnbias_off nbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpbias_off pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail, ten units, 3.5 uA at tt
xtail1 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail2 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail3 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail4 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail5 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail6 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail7 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail8 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail9 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail10 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair
* 36 um2 each for 1.4 mV sigma of pair offset, w/l of 16 keeps it in weak inversion
* the n-well is on vdd and not on the tail, because a well rising with the tail at enable
* couples about 20 mV into fb
xinput_fb mirror fb tail vdd sky130_fd_pr__pfet_01v8 w=24 l=1.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xinput_ref first vss tail vdd sky130_fd_pr__pfet_01v8 w=24 l=1.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

* mirror load, 16 um2 each, long enough that their offset counts at 0.7 of their vt at fb
xload_diode mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=3 l=5.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xload_out first mirror vss vss sky130_fd_pr__nfet_01v8 w=3 l=5.3 ad=0.87 as=0.87 pd=6.58 ps=6.58

* hysteresis
* one unit 2.1 um long gives 0.13 uA, 3.7% of the tail and about 10 mV of hysteresis at fb
xhyst_source steer pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2.1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* switches only
xsteer_mirror mirror req steer vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsteer_first first reqb steer vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* low clamp on first
* 0.14 uA through copies of the clamp and of the second-stage transistor, so first rests
* 0.15 to 0.2 V below the second-stage threshold at every corner
xclamp_source clamp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp_upper clamp clamp clamp_ref vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xclamp_lower clamp_ref clamp_ref vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
* takes its current from the tail, never from vdd
xclamp tail clamp first vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.7 ad=0.174 as=0.174 pd=1.78 ps=1.78

* high clamp on first
* small diode into second, holds first about 0.1 V above the second-stage threshold instead of
* at the tail voltage
xhigh_diode first first second vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second stage
* three units, 1 uA at tt, set the rise time of second
xsecond_load1 second pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsecond_load2 second pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsecond_load3 second pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* about 3 fF on first, same size as the clamp copies
xsecond second first vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
* minimum size, off while enabled
xsecond_off second en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start-up hold
* first is held low and the low clamp is off until hold has discharged, about 0.35 us after en.
* without the hold the tail current reaches first before the mirror node has charged, and req
* gives a false request of about 40 ns at enable.
xhold_up hold en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* copy of the bias diode, so the hold time follows the bias current over corners
xhold_down hold nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* about 120 fF, 1.5 times the smallest value that gave a clean start at every corner
xhold_cap hold vss sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
* minimum size, off while running
xfirst_off first hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_off clamp hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output logic
* minimum size
xenb_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenb_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum size, about 1 fF on second
xabove_p above second vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xabove_n above second vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nand of above and en, drives the output inverter and one steering gate
xnand_p1 reqb above vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand_p2 reqb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand_n1 reqb above nand_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand_n2 nand_mid en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* drives the clkgen input and one steering gate in under 1 ns
xout_p req reqb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xout_n req reqb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends comparator
