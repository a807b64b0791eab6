* output clamp: enable edges move its gate through ck, so the gate stays within vdd of vneg

.subckt clamp dis vneg vref vdd vss

* buffers for the enable edge; the second drives ck, 0.3 pF
xmcp1 disb dis vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcn1 disb dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcp2 disd disb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmcn2 disd disb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* ck is nearly four times the rest of the gate node, so an enable edge moves the gate by about 0.78 vdd
* and leaves it about 0.35 V below vss at 1.98 V, where a larger ck forward-biased the pull-down drain into pwc
xck cg disd sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5

* clamp in its own p-well at the lower of vneg and vss, with 2 um well switches
* 40 um holds 200 uA within 20 mV of vss with the gate at vref at ss_cold
xmcl vneg cg vss pwc sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmcbv pwc vss vneg pwc sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcbs pwc vneg vss pwc sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* diode-connected copy that holds vneg within about a threshold of vss while the supply is still too low for
* the keeper to turn the clamp on, where a load alone lifts vneg without limit during a slow ramp
* in regulation its gate sits at its source, vneg, so it is off; 0.5 um long to keep that leakage low at ff_hot
xmramp vneg vneg vss pwc sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* clamp gate held at vneg while enabled
* 2 um long so that it cannot undo the disable boost before vneg is back
xmpd cg gf vneg pwc sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* the enable edge lifts gf about 0.14 vdd through cf, so the pull-down follows vneg from the first windows,
* and the disable edge drops it as much, which weakens the pull-down against the keeper
* cf against cfl sets the 0.14 ratio, which keeps gf under 0.3 V above the n-well of its restorer at 1.98 V;
* a 7 um cf lifted gf by 0.33 vdd and forward-biased that junction for up to 1.2 us after enable
xcf gf disb sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcfl gf vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 1 MOhm returns gf to vss about 0.25 us after either edge, whatever vneg does
xrf1 gf gfr vss sky130_fd_pr__res_high_po w=0.35 l=480
xrf2 gfr vss vss sky130_fd_pr__res_high_po w=0.35 l=480
* gf also held at vss through a weak pmos, 8 um long, that conducts only while vneg is below vss
xmfr gf vneg vss vss sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* keeper to vref while disabled, cascoded so that no pmos sees vref - vneg
* 16 um lifts the gate to 1 V within 0.3 us at ss_cold, before the load has lifted vneg above vss
* vref rather than vdd keeps the disabled gate near 1.2 V at every corner
xmku kp disb vref vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmkc cg vss kp vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* holds the node between the keepers, which ngspice otherwise drives far outside the rails
xckp kp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* the well switches conduct only once vneg is a threshold below vss, so near vss the p-well floats
* 12 um ties it to vneg while the pump first takes vneg down, about six times its junctions to vss
* 1 MOhm sets it to vneg at the operating point, which otherwise left it 0.2 V above vneg at ss_cold, where
* the enable edge then took the clamp gate 0.37 V below the p-well
xcpw pwc vneg sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xrpw1 pwc pwr vss sky130_fd_pr__res_high_po w=0.35 l=480
xrpw2 pwr vneg vss sky130_fd_pr__res_high_po w=0.35 l=480

* clamp p-well to deep n-well, estimate
cest_pwc pwc vdd 0.03p

.ends clamp
