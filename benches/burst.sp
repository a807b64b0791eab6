disrev bursts: whole windows after pauses, clock generator and core, output held at -1.0 V

.include ../spice/clkgen.spice
.include ../spice/driver.spice
.include ../spice/pumpcore.spice
.include ../spice/clamp.spice
.include ../spice/comparator.spice

.param tstop=2.2u

vsup vdd 0 {vdd}
vrefsrc vref_s 0 {vref}
rref vref_s vref 100
vclk clk_s 0 pulse(0 {vdd} 10n 0.3n 0.3n 24.7n 50n)
rclk clk_s clk 1k
vensrc en_s 0 pwl(0 0 40n 0 40.3n {vdd})
ren en_s en 10k

* warm-up windows on both sides, then after 500 ns pauses: one half-period of request,
* a longer request, and a 12 ns request in the middle of a half-period
vreqsrc req_s 0 pwl(0 0 97n 0 97.5n {vdd} 172n {vdd} 172.5n 0 697n 0 697.5n {vdd} 722n {vdd} 722.5n 0
+ 1222n 0 1222.5n {vdd} 1372n {vdd} 1372.5n 0 1884n 0 1884.5n {vdd} 1896n {vdd} 1896.5n 0)
rreq req_s req 10k
creq req 0 10f

* comparator for nbias, its output left open
xbias 0 vref en bias_req nbias vdd 0 comparator

xclkgen clk en req nbias pha phb gta gtb gga ggb dis vdd 0 clkgen
xdpha pha pha_in vdd 0 driver
xdphb phb phb_in vdd 0 driver
xdgta gta gta_in vdd 0 driver
xdgtb gtb gtb_in vdd 0 driver
xdgga gga gga_in vdd 0 driver
xdggb ggb ggb_in vdd 0 driver
xcore pha_in phb_in gta_in gtb_in gga_in ggb_in vneg vneg vdd 0 pumpcore
xclamp dis vneg vref vdd 0 clamp

vout vneg_s 0 -1.0
rout vneg_s vneg 1

.tran 0.5n {tstop}

.control
set num_threads=1
save i(vout)
run

* charge of every half-period after the warm-up, a window wherever it exceeds 2 pC
let slots = 60
let charge = vector(slots)
let k = 0
while k < slots
  let from = 685n + k*25n
  let to = from + 25n
  meas tran slot integ i(vout) from=$&from to=$&to
  let charge[k] = -slot
  let k = k + 1
end
let fired = charge gt 2e-12
let windows = mean(fired)*slots
let mean_pc = 1e12*mean(charge*fired)*slots/windows
let least_pc = -1e12*vecmax(-(charge*fired + 1*(1 - fired)))
let most_pc = 1e12*vecmax(charge*fired)
let window_low_pct = 100*least_pc/mean_pc
let window_high_pct = 100*most_pc/mean_pc
print windows mean_pc least_pc most_pc window_low_pct window_high_pct
quit
.endc

.end
