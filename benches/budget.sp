disrev supply budget: the blocks of the top cell on supplies of their own, regulated at 200 uA

.include ../spice/clkgen.spice
.include ../spice/driver.spice
.include ../spice/pumpcore.spice
.include ../spice/clamp.spice
.include ../spice/outcap.spice
.include ../spice/divider.spice
.include ../spice/comparator.spice

.param iload=200u
.param tsettle=0.3u
.param tstop={tsettle + 13*0.31u}

* one source per block, all at the supply
vclkgen vdd_clkgen 0 {vdd}
vdrivers vdd_drivers 0 {vdd}
vcore vdd_core 0 {vdd}
vclamp vdd_clamp 0 {vdd}
vcomparator vdd_comparator 0 {vdd}
vrefsrc vref_s 0 {vref}
rref vref_s vref 100
vclk clk_s 0 pulse(0 {vdd} 10n 0.3n 0.3n 24.7n 50n)
rclk clk_s clk 1k
vensrc en_s 0 {vdd}
ren en_s en 10k
iload 0 vneg {iload}

* the top cell, block by block
xclkgen clk en req nbias pha phb gta gtb gga ggb dis vdd_clkgen 0 clkgen
xdrvpha pha pha_in vdd_drivers 0 driver
xdrvphb phb phb_in vdd_drivers 0 driver
xdrvgta gta gta_in vdd_drivers 0 driver
xdrvgtb gtb gtb_in vdd_drivers 0 driver
xdrvgga gga gga_in vdd_drivers 0 driver
xdrvggb ggb ggb_in vdd_drivers 0 driver
xcore pha_in phb_in gta_in gtb_in gga_in ggb_in vneg vneg vdd_core 0 pumpcore
xclamp dis vneg vref vdd_clamp 0 clamp
xoutcap vneg 0 outcap
xdivider vref fb vneg 0 divider
xcomparator fb vref en req nbias vdd_comparator 0 comparator

* regulated state, as in the pump bench
.ic v(vneg)=-1.0 v(xcore.fly_a)=0 v(xcore.fly_b)=0
.ic v(xcore.ng_a)={-0.55*vdd} v(xcore.ng_b)={-0.55*vdd} v(xclamp.cg)=-1.0
.ic v(xcore.bg_a)=0 v(xcore.bg_b)=0
.ic v(xclkgen.activity)={vdd} v(xclkgen.bucket)={vdd}
.ic v(xclkgen.release_b)=0 v(xclkgen.running_b)=0
.tran 0.5n {tstop} {tsettle}

.control
set num_threads=1
save v(vneg) v(req) v(vdd_core) @iload[current] i(vclkgen) i(vdrivers) i(vcore) i(vclamp) i(vcomparator) i(vrefsrc)
run

* between the first and last rising edges of req, so the output capacitor holds the same charge at both ends
let supply = v(vdd_core)
let half = 0.5*supply[0]
meas tran first_edge when v(req)=$&half rise=1
meas tran last_edge when v(req)=$&half rise=last
meas tran clkgen_avg avg i(vclkgen) from=$&first_edge to=$&last_edge
meas tran drivers_avg avg i(vdrivers) from=$&first_edge to=$&last_edge
meas tran core_avg avg i(vcore) from=$&first_edge to=$&last_edge
meas tran clamp_avg avg i(vclamp) from=$&first_edge to=$&last_edge
meas tran comparator_avg avg i(vcomparator) from=$&first_edge to=$&last_edge
meas tran reference_avg avg i(vrefsrc) from=$&first_edge to=$&last_edge
meas tran vneg_mean avg v(vneg) from=$&first_edge to=$&last_edge
meas tran load_avg avg @iload[current] from=$&first_edge to=$&last_edge
let clkgen_ua = -clkgen_avg*1e6
let drivers_ua = -drivers_avg*1e6
let core_ua = -core_avg*1e6
let clamp_ua = -clamp_avg*1e6
let comparator_ua = -comparator_avg*1e6
let reference_ua = -reference_avg*1e6
let supply_ua = clkgen_ua + drivers_ua + core_ua + clamp_ua + comparator_ua
let efficiency_pct = 100*(-vneg_mean)*load_avg*1e6/(supply_ua*supply[0])
let span_us = (last_edge - first_edge)*1e6
print clkgen_ua drivers_ua core_ua clamp_ua comparator_ua reference_ua supply_ua vneg_mean efficiency_pct span_us
quit
.endc

.end
