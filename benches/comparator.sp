comparator through the divider, thresholds, delay, supply current and enable

* supplies, reference through 1 kOhm
vdd vdd 0 {vdd}
vrefs vrefs 0 {vref}
rref vrefs vref 1k

* vneg through 100 Ohm for the output capacitor, ramps here and steps in the second run
vnegs vnegs 0 pwl(0 0 1.6u 0 2u -0.97 4u -0.97 10u -1.03 12u -1.03 18u -0.97 19u -0.97)
rneg vnegs vneg 100

* enable through 10 kOhm
ven ens 0 pwl(0 0 1u 0 1.0005u {vdd})
ren ens en 10k

* blocks
xdiv vref fb vneg 0 divider
xcmp fb vref en req nbias vdd 0 comparator

* clock generator input
creq req 0 10f

.control
set num_threads=1
save v(vneg) v(vnegs) v(fb) v(vref) v(en) v(req) i(vdd)

* start from vneg = 0, then thresholds from ramps of 10 mV/us
tran 1n 19u 0 2n
let vh = @vdd[dc] / 2

* supply, start and thresholds
meas tran ioff avg i(vdd) from=0.5u to=1u
meas tran tstart trig v(en) val=$&vh rise=1 targ v(req) val=$&vh rise=1
meas tran iqhigh avg i(vdd) from=3.5u to=4u
meas tran iqlow avg i(vdd) from=11.5u to=12u
meas tran drop avg v(vneg) from=3.5u to=4u
meas tran dropsrc avg v(vnegs) from=3.5u to=4u
meas tran refhigh avg v(vref) from=3.5u to=4u
meas tran vfall find v(vneg) when v(req)=$&vh fall=1 td=4u
meas tran vrise find v(vneg) when v(req)=$&vh rise=1 td=12u
meas tran fbfall find v(fb) when v(req)=$&vh fall=1 td=4u
meas tran fbrise find v(fb) when v(req)=$&vh rise=1 td=12u
meas tran fbhigh avg v(fb) from=18.5u to=19u
meas tran neghigh avg v(vneg) from=18.5u to=19u
meas tran fblow avg v(fb) from=11.5u to=12u
meas tran neglow avg v(vneg) from=11.5u to=12u
meas tran reflow avg v(vref) from=11.5u to=12u


* figures
let ioff_ua = -ioff * 1e6
let iq_ua = -min(vecmin(iqhigh), vecmin(iqlow)) * 1e6
let start_ns = tstart * 1e9
let vth_rise_v = vrise
let vth_fall_v = vfall
let hyst_mv = (vrise - vfall) * 1e3
let centre_v = (vrise + vfall) / 2
let centre_fb_mv = (fbrise + fbfall) / 2 * 1e3
let fb_mv = (fbhigh + (-1.0 - neghigh) * (fblow - fbhigh) / (neglow - neghigh)) * 1e3
let ratio_err_pct = ((fblow - neglow) / (reflow - neglow) * 22 / 10 - 1) * 100
let divider_kohm = (refhigh - drop) / (drop - dropsrc) * 100 / 1000
print ioff_ua iq_ua start_ns vth_rise_v vth_fall_v hyst_mv centre_v centre_fb_mv fb_mv ratio_err_pct
print divider_kohm

* step levels, corrected for the divider current in rneg
let dv = drop - dropsrc
let hi = vrise + 0.001 - dv
let lo = vfall - 0.001 - dv
let mid = centre_v - dv
let odhi = vrise + 0.01833 - dv
let odlo = vfall - 0.01833 - dv
let ph = hi + 0.02
let pl = lo - 0.02
let h29 = hi - 0.029
let h37 = hi - 0.037
let h45 = hi - 0.045
let l29 = lo + 0.029
let l37 = lo + 0.037
let l45 = lo + 0.045
let pfhi = vfall + 0.028 - dv
let pflo = pfhi - 0.04
let prlo = vrise - 0.028 - dv
let prhi = prlo + 0.04

* enable below the threshold, steps of 29, 37 and 45 mV from 1 mV past each threshold,
* then 10 mV of overdrive at fb from the centre, then one packet of 40 mV down from 28 mV above the falling
* threshold and up from 28 mV below the rising one, each level held 300 ns so the comparator has settled
alter @vnegs[pwl] = [ 0 $&pl 1.9u $&pl 1.9005u $&ph 2u $&ph 2.2u $&hi 2.2005u $&hi 2.5u $&hi 2.5005u $&h29 2.8u $&h29 2.8005u $&pl 3u $&pl 3.0005u $&lo 3.3u $&lo 3.3005u $&l29 3.6u $&l29 3.6005u $&ph 3.8u $&ph 3.8005u $&hi 4.1u $&hi 4.1005u $&h37 4.4u $&h37 4.4005u $&pl 4.6u $&pl 4.6005u $&lo 4.9u $&lo 4.9005u $&l37 5.2u $&l37 5.2005u $&ph 5.4u $&ph 5.4005u $&hi 5.7u $&hi 5.7005u $&h45 6u $&h45 6.0005u $&pl 6.2u $&pl 6.2005u $&lo 6.5u $&lo 6.5005u $&l45 6.8u $&l45 6.8005u $&ph 7u $&ph 7.0005u $&mid 7.3u $&mid 7.3005u $&odlo 7.6u $&odlo 7.6005u $&pl 7.8u $&pl 7.8005u $&mid 8.1u $&mid 8.1005u $&odhi 8.4u $&odhi 8.4005u $&pfhi 8.7u $&pfhi 8.7005u $&pflo 9u $&pflo 9.0005u $&prlo 9.3u $&prlo 9.3005u $&prhi 9.6u $&prhi ]
tran 0.1n 9.6u 0 0.2n
let vh = @vdd[dc] / 2
meas tran glitch max v(req) from=1u to=1.9u
meas tran f29 trig at=2.50025u targ v(req) val=$&vh fall=1 td=2.5u
meas tran r29 trig at=3.30025u targ v(req) val=$&vh rise=1 td=3.3u
meas tran f37 trig at=4.10025u targ v(req) val=$&vh fall=1 td=4.1u
meas tran r37 trig at=4.90025u targ v(req) val=$&vh rise=1 td=4.9u
meas tran f45 trig at=5.70025u targ v(req) val=$&vh fall=1 td=5.7u
meas tran r45 trig at=6.50025u targ v(req) val=$&vh rise=1 td=6.5u
meas tran fod trig at=7.30025u targ v(req) val=$&vh fall=1 td=7.3u
meas tran rod trig at=8.10025u targ v(req) val=$&vh rise=1 td=8.1u
meas tran fpk trig at=8.70025u targ v(req) val=$&vh fall=1 td=8.7u
meas tran rpk trig at=9.30025u targ v(req) val=$&vh rise=1 td=9.3u
let delay29_ns = max(f29, r29) * 1e9
let delay37_ns = max(f37, r37) * 1e9
let delay45_ns = max(f45, r45) * 1e9
let delay_ns = max(fod, rod) * 1e9
let start_glitch_v = glitch
let delay_fall_ns = fod * 1e9
let delay_rise_ns = rod * 1e9
print delay29_ns delay37_ns delay45_ns delay_ns delay_fall_ns delay_rise_ns start_glitch_v

* one packet from the settled state
let delay_packet_fall_ns = fpk * 1e9
let delay_packet_rise_ns = rpk * 1e9
print delay_packet_fall_ns delay_packet_rise_ns
.endc

.end
