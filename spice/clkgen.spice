* gates of clkgen, widths set per instance

.subckt clkgen_inv a y vdd vss wn=0.42 wp=0.84 len_n=0.15 len_p=0.18
* pull-up, never shorter than 0.18 um against hot leakage
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={len_p} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
* pull-down
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={len_n} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends clkgen_inv

.subckt clkgen_nand2 a b y vdd vss wn=0.84 wp=0.84
* parallel pull-ups at 0.18 um
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
* stacked pull-downs, twice the inverter width
xmna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xmnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends clkgen_nand2

.subckt clkgen_nand3 a b c y vdd vss wn=1.26 wp=0.84
* parallel pull-ups at 0.18 um
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xmpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
* stack of three, input c nearest vss
xmna y a upper vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xmnb upper b lower vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xmnc lower c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends clkgen_nand3

.subckt clkgen_nand4 a b c d y vdd vss wn=1.68 wp=0.84
* parallel pull-ups at 0.18 um
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xmpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xmpd y d vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
* stack of four, input d nearest vss
xmna y a upper vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xmnb upper b middle vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xmnc middle c lower vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xmnd lower d vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends clkgen_nand4

.subckt clkgen_nor2 a b y vdd vss wn=0.42 wp=1.26
* stacked pull-ups, input b nearest the output
xmpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xmpb y b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
* parallel pull-downs
xmna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xmnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends clkgen_nor2

* static latch, transparent while clk_on is low, q = not d, q held low while clear is high
.subckt clkgen_latch d clk_on clk_off clear q vdd vss
* transmission gate, minimum size because it only drives the storage node
xmtn d clk_off store vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtp d clk_on store vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output gate, drives one gate input
* the clear acts on the output and not through the clocked path, because the operating point can leave a
* latch set before the first clock edge, and a set latch opens a window while enable is low
xout clear store q vdd vss clkgen_nor2 wn=0.42 wp=1.26
* clocked feedback, minimum size so the transmission gate overrides it at once
xmfp1 hold_p q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfp2 store clk_off hold_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfn2 store clk_on hold_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfn1 hold_n q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends clkgen_latch

* inverting schmitt trigger
.subckt clkgen_schmitt a y vdd vss
* pull-up stack at twice the nmos width for a centred threshold
xmp1 upper a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp2 y a upper vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pull-down stack, minimum width
xmn2 y a lower vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn1 lower a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak feedback pair, 1 um long for about 0.3 V of hysteresis
xmp3 upper y vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn3 lower y vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends clkgen_schmitt

* one side, open while clk_on is high, request sampled while it is low
.subckt clkgen_side sample_b clk_on clk_off other_idle running clear ph ph_copy_b gt gg idle vdd vss

* request latch, cleared while parked
xlatch sample_b clk_on clk_off clear armed vdd vss clkgen_latch

* window gate, small because it loads only three gates
* it stays shut until the other side is idle, so the dead time is the other second delay plus this first delay
xopen clk_on armed other_idle open_b vdd vss clkgen_nand3 wn=0.84 wp=0.42
* minimum size, far stronger than the delay resistor it drives
xbuf open_b open vdd vss clkgen_inv

* first delay, open to ph
* 108 um of res_high_po (about 108 kOhm) into the long inverter sets one guard
* the long gate is most of the capacitance because gate capacitance spreads less over the corners than poly or mim
xr1 open delay1 vss sky130_fd_pr__res_high_po w=0.35 l=108
* 0.42/1.26 at l = 0.8 um, about 11 fF of gate and little crowbar current on the slow ramp
xsense1 delay1 ph_b vdd vss clkgen_inv wn=0.42 wp=1.26 len_n=0.8 len_p=0.8
* drives a driver input, the second delay and the copy below
xph ph_b ph vdd vss clkgen_inv wn=0.84 wp=1.68
* minimum size inverse of ph for gg and for running, so gg covers ph even if a window is cut short
xcopy ph ph_copy_b vdd vss clkgen_inv

* second delay, ph to idle
* 120 um (about 120 kOhm), a little longer than the first because the pha driver is the slowest
xr2 ph delay2 vss sky130_fd_pr__res_high_po w=0.35 l=120
* 0.64/1.92 at l = 0.6 um, wider than the first because idle fans out to three gates
xsense2 delay2 idle vdd vss clkgen_inv wn=0.64 wp=1.92 len_n=0.6 len_p=0.6

* output phases, each drives one driver input of about 6 fF
xgt open_b idle gt vdd vss clkgen_nor2 wn=0.42 wp=1.26
* gg is held high until the first window after enable or a restart of the clock has ended, so the ground
* switch stays off while the core parks its flying node, and the first gg edge is a fall
* the stack of four is 1.68 um wide, so gg falls about as fast as from the stack of three at 1.26 um
xgg open_b ph_copy_b idle running gg vdd vss clkgen_nand4 wn=1.68 wp=0.84
.ends clkgen_side

.subckt clkgen clk en req nbias pha phb gta gtb gga ggb dis vdd vss

* clock buffer, minimum size because it toggles while parked
xclk1 clk clk_b vdd vss clkgen_inv
xclk2 clk_b clk_buf vdd vss clkgen_inv

* clock activity
* the bucket fills while clk is high and empties into activity while it is low, and both pmos conduct
* for one inverter delay after each rising edge
* minimum size, because both gates toggle with the clock
xactivity_fill bucket clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xactivity_dump activity clk_buf bucket vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* about 35 fF with the schmitt input, so the sink takes 0.45 us to 0.9 us to reach the schmitt threshold
xactivity_cap activity vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
* an eighth of the comparator's bias diode, about 40 nA at tt and off while disabled because nbias is then at vss
xactivity_sink activity nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the bucket has half the capacitance and half the sink, so activity falls at the same rate whether the clock
* stops low, with the bucket joined to activity, or high
xactivity_bucket bucket vss sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
xactivity_drain bucket nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds activity at vdd while disabled, where the sink is off and the clock may be stopped
* 1 um long to keep its leakage at ff_hot well below the sink current
xactivity_hold activity en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the schmitt trigger squares the slow fall of activity
xalive1 activity alive_b vdd vss clkgen_schmitt
xalive2 alive_b alive vdd vss clkgen_inv

* enable, dropped while the clock is stopped
xen1 en en_b vdd vss clkgen_inv
xen2 en_b en_buf vdd vss clkgen_inv
* en_run_b drives both latch clears and the release clear
xrun1 en_buf alive en_run_b vdd vss clkgen_nand2
xrun2 en_run_b en_run vdd vss clkgen_inv

* request, the schmitt trigger squares a slow comparator edge
xreq1 req req_b vdd vss clkgen_schmitt
xreq2 req_b req_buf vdd vss clkgen_inv
xreq3 req_buf en_run sample_b vdd vss clkgen_nand2

* clamp release
* set by the first window after enable and cleared as soon as en_run falls
* the set stack goes through en_run, so that a window cut short by en_run cannot fight the clear
* minimum size, because pha and phb already drive the drivers and only the keeper has to be overcome
xrelease_seta release_b pha release_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrelease_setb release_b phb release_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrelease_run release_tail en_run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the set width, clears within a few nanoseconds of en_run falling
xrelease_clear release_b en_run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrelease1 release_b release vdd vss clkgen_inv
* keeper 1 um long, so that the set stack and the clear override it
xrelease2 release release_b vdd vss clkgen_inv wn=0.42 wp=0.42 len_n=1 len_p=1
* dis is its own stage so the level shifter load stays off the logic
xdis release dis vdd vss clkgen_inv

* ground switches enabled once the first window has ended
* running_b = not (release and (running or both phases low)), a static gate so that running rises well within
* the second delay, before the other side can open
* minimum size, it drives one inverter
xrunning_n1 running_b release running_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrunning_n2 running_tail running vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrunning_n3 running_tail pha_b running_both vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrunning_n4 running_both phb_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrunning_p1 running_b release vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrunning_p2 running_either running vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrunning_p3 running_b pha_b running_either vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrunning_p4 running_b phb_b running_either vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrunning running_b running vdd vss clkgen_inv

* side a fires while clk is high, side b while it is low
xsidea sample_b clk_buf clk_b idle_b running en_run_b pha pha_b gta gga idle_a vdd vss clkgen_side
xsideb sample_b clk_b clk_buf idle_a running en_run_b phb phb_b gtb ggb idle_b vdd vss clkgen_side

.ends clkgen
