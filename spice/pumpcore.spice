* negative pump core, sides a and b in antiphase and mirrored

.subckt pumpcore pha_in phb_in gta_in gtb_in gga_in ggb_in vneg_a vneg_b vdd vss

* side a: final stage to the flying capacitor bottom plate
* nmos carries the transfer current at about 45 ohm, pmos recharges at about 130 ohm
* both are as small as the packet at ss_cold and the fly reset allow, because their gates are charged by the
* phase driver in every window; a 16 um nmos left fly 6 mV above vss at the end of the charge state at ss_cold
* the pmos is 30 um and not 80 um because a faster rising edge lifted the ground-switch boost node above vdd
xmdpa drv_a pha_in vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.18 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xmdna drv_a pha_in vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* flying capacitor, 20 pF, bottom plate on drv
xcflya fly_a drv_a sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* output switch in its own p-well; 100 um moves about 96% of the full packet in the core bench's 15 ns on-time at ss_cold
xmoa vneg_a mo_a fly_a pw_a sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5

* p-well to the lower of fly and vneg; 16 um keeps it within 0.3 V of a falling fly edge at ff_hot
xmbfa pw_a vneg_a fly_a pw_a sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmbva pw_a fly_a vneg_a pw_a sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* gate restored to vneg while fly sits above vneg; minimum size, it only holds the gate node
xmora mo_a fly_a vneg_a pw_a sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* boost capacitor, about 0.48 vdd on the gate
xcboa mo_a bo_a sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8

* boost driver, strong enough that fly coupling through the switch lifts bo only tens of millivolts
xmop1a gti_a gta_in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmon1a gti_a gta_in vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmop2a bo_a gti_a vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.18 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmon2a bo_a gti_a vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74

* ground switch, pmos; wide because its gate sits only about 0.55 vdd below vss
* 0.18 um long so that it leaks under 0.01% of a packet in from vss at ff_hot
xmga fly_a ng_a vss nw_a sky130_fd_pr__pfet_01v8 w=120 l=0.18 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1

* n-well to the higher of fly and vss, sized like the p-well switches
xmwfa nw_a vss fly_a nw_a sky130_fd_pr__pfet_01v8 w=16 l=0.18 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmwva nw_a fly_a vss nw_a sky130_fd_pr__pfet_01v8 w=16 l=0.18 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* fly parked within a threshold of vss while idle; 12 um holds it under 1.1 V against the 40 uA
* of a 1 us ramp to 1.98 V at ss_cold, and with its wiring adds about 9 fF to fly
xmpfa fly_a vss vss nw_a sky130_fd_pr__pfet_01v8 w=12 l=0.18 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32

* gate parked within a threshold of vss while bg ramps; 0.5 um long so that it leaks little into a boosted gate
xmpga ng_a vss vss nw_a sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate restored to vss while fly sits below vss; 8 um returns it in the first window after enable, where the
* gate park has left it up to a threshold above vss
xmgra ng_a fly_a vss nw_a sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* boost capacitor, about 0.55 vdd below vss on the gate
xcbga ng_a bg_a sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8

* boost driver, sized as the output-switch one
xmgp1a ggi_a gga_in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmgn1a ggi_a gga_in vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmgp2a bg_a ggi_a vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.18 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmgn2a bg_a ggi_a vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74

* side b: final stage to the flying capacitor bottom plate
* nmos carries the transfer current at about 45 ohm, pmos recharges at about 130 ohm
* both are as small as the packet at ss_cold and the fly reset allow, because their gates are charged by the
* phase driver in every window; a 16 um nmos left fly 6 mV above vss at the end of the charge state at ss_cold
* the pmos is 30 um and not 80 um because a faster rising edge lifted the ground-switch boost node above vdd
xmdpb drv_b phb_in vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.18 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xmdnb drv_b phb_in vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* flying capacitor, 20 pF, bottom plate on drv
xcflyb fly_b drv_b sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* output switch in its own p-well; 100 um moves about 96% of the full packet in the core bench's 15 ns on-time at ss_cold
xmob vneg_b mo_b fly_b pw_b sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5

* p-well to the lower of fly and vneg; 16 um keeps it within 0.3 V of a falling fly edge at ff_hot
xmbfb pw_b vneg_b fly_b pw_b sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmbvb pw_b fly_b vneg_b pw_b sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* gate restored to vneg while fly sits above vneg; minimum size, it only holds the gate node
xmorb mo_b fly_b vneg_b pw_b sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* boost capacitor, about 0.48 vdd on the gate
xcbob mo_b bo_b sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8

* boost driver, strong enough that fly coupling through the switch lifts bo only tens of millivolts
xmop1b gti_b gtb_in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmon1b gti_b gtb_in vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmop2b bo_b gti_b vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.18 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmon2b bo_b gti_b vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74

* ground switch, pmos; wide because its gate sits only about 0.55 vdd below vss
* 0.18 um long so that it leaks under 0.01% of a packet in from vss at ff_hot
xmgb fly_b ng_b vss nw_b sky130_fd_pr__pfet_01v8 w=120 l=0.18 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1

* n-well to the higher of fly and vss, sized like the p-well switches
xmwfb nw_b vss fly_b nw_b sky130_fd_pr__pfet_01v8 w=16 l=0.18 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmwvb nw_b fly_b vss nw_b sky130_fd_pr__pfet_01v8 w=16 l=0.18 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* fly parked within a threshold of vss while idle; 12 um holds it under 1.1 V against the 40 uA
* of a 1 us ramp to 1.98 V at ss_cold, and with its wiring adds about 9 fF to fly
xmpfb fly_b vss vss nw_b sky130_fd_pr__pfet_01v8 w=12 l=0.18 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32

* gate parked within a threshold of vss while bg ramps; 0.5 um long so that it leaks little into a boosted gate
xmpgb ng_b vss vss nw_b sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate restored to vss while fly sits below vss; 8 um returns it in the first window after enable, where the
* gate park has left it up to a threshold above vss
xmgrb ng_b fly_b vss nw_b sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* boost capacitor, about 0.55 vdd below vss on the gate
xcbgb ng_b bg_b sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8

* boost driver, sized as the output-switch one
xmgp1b ggi_b ggb_in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmgn1b ggi_b ggb_in vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmgp2b bg_b ggi_b vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.18 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmgn2b bg_b ggi_b vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74

.ends pumpcore
