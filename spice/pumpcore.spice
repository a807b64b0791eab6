* cross-coupled negative pump core, sides a and b mirrored

.subckt pumpcore pha_in phb_in gta_in gtb_in gga_in ggb_in dis vneg_a vneg_b vdd vss

* side a: final stage to the flying capacitor bottom plate
* nmos carries the transfer current (about 30 ohm), pmos recharges (about 60 ohm)
xmdpa drv_a pha_in vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.18 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xmdna drv_a pha_in vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32

* flying capacitor, bottom plate on drv
xcflya fly_a drv_a sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* output switch in its own p-well, which follows the lower of fly and vneg
* 100 um keeps the transfer time constant near 1.5 ns at ss_cold
xmoa vneg_a mo_a fly_a pw_a sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
xmbfa pw_a vneg_a fly_a pw_a sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbva pw_a fly_a vneg_a pw_a sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output switch gate, boosted from gt and restored to vneg while fly sits above vneg
xmora mo_a fly_a vneg_a pw_a sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcboa mo_a bo_a sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xmop1a gti_a gta_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmon1a gti_a gta_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmop2a bo_a gti_a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmon2a bo_a gti_a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* ground switch, pmos in an n-well that follows the higher of fly and vss
* wide because its gate sits only about 0.55 vdd below vss
xmga fly_a ng_a vss nw_a sky130_fd_pr__pfet_01v8 w=120 l=0.18 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1
xmwfa nw_a vss fly_a nw_a sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmwva nw_a fly_a vss nw_a sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ground switch gate, boosted down from gg and restored to vss while fly sits below vss
xmgra ng_a fly_a vss nw_a sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcbga ng_a bg_a sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
xmgp1a ggi_a gga_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgn1a ggi_a gga_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgp2a bg_a ggi_a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmgn2a bg_a ggi_a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* estimated wire loads of side a until the core is drawn
* mim bottom plate to substrate, p-well to deep n-well, n-well to substrate, fly routing
cest_drva drv_a vss 0.2p
cest_pwa pw_a vdd 0.08p
cest_nwa nw_a vss 0.05p
cest_flya fly_a vss 0.05p

* side b: final stage to the flying capacitor bottom plate
* nmos carries the transfer current (about 30 ohm), pmos recharges (about 60 ohm)
xmdpb drv_b phb_in vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.18 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xmdnb drv_b phb_in vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32

* flying capacitor, bottom plate on drv
xcflyb fly_b drv_b sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* output switch in its own p-well, which follows the lower of fly and vneg
* 100 um keeps the transfer time constant near 1.5 ns at ss_cold
xmob vneg_b mo_b fly_b pw_b sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
xmbfb pw_b vneg_b fly_b pw_b sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbvb pw_b fly_b vneg_b pw_b sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output switch gate, boosted from gt and restored to vneg while fly sits above vneg
xmorb mo_b fly_b vneg_b pw_b sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcbob mo_b bo_b sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
xmop1b gti_b gtb_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmon1b gti_b gtb_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmop2b bo_b gti_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmon2b bo_b gti_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* ground switch, pmos in an n-well that follows the higher of fly and vss
* wide because its gate sits only about 0.55 vdd below vss
xmgb fly_b ng_b vss nw_b sky130_fd_pr__pfet_01v8 w=120 l=0.18 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1
xmwfb nw_b vss fly_b nw_b sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmwvb nw_b fly_b vss nw_b sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ground switch gate, boosted down from gg and restored to vss while fly sits below vss
xmgrb ng_b fly_b vss nw_b sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcbgb ng_b bg_b sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
xmgp1b ggi_b ggb_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgn1b ggi_b ggb_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgp2b bg_b ggi_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmgn2b bg_b ggi_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* estimated wire loads of side b until the core is drawn
* mim bottom plate to substrate, p-well to deep n-well, n-well to substrate, fly routing
cest_drvb drv_b vss 0.2p
cest_pwb pw_b vdd 0.08p
cest_nwb nw_b vss 0.05p
cest_flyb fly_b vss 0.05p

* output clamp: enable edges move its gate through ck, so the gate stays within vdd of vneg
xmcp1 disb dis vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcn1 disb dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcp2 disd disb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmcn2 disd disb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xck cg disd sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* clamp in its own p-well at the lower of vneg and vss
* long channel for under 0.1 uA when released at ff_hot
xmcl vneg_a cg vss pwc sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmcbv pwc vss vneg_a pwc sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcbs pwc vneg_a vss pwc sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clamp gate pulled to vneg once vneg is below vss
xmpd cg vss vneg_a pwc sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* weak keeper to vdd while disabled, cascoded so that no pmos sees vdd - vneg
xmku kp disb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmkc cg vss kp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* clamp p-well to deep n-well, estimate
cest_pwc pwc vdd 0.03p

.ends pumpcore
