disrev start-up: enable raised mid half-period under load

.include ../spice/negpump.spice

.param iload=200u
.param ten=0.5225u
.param tstop=5.5u

vsup vdd 0 {vdd}
vrefsrc vref_s 0 {vref}
rref vref_s vref 100
vclk clk_s 0 pulse(0 {vdd} 10n 0.3n 0.3n 24.7n 50n)
rclk clk_s clk 1k
vensrc en_s 0 pwl(0 0 {ten} 0 {ten+0.3n} {vdd})
ren en_s en 10k

iload 0 vneg {iload}
xdut vdd 0 vneg vref clk en negpump

.tran 0.5n {tstop}

.meas tran vneg_enable_v find v(vneg) at={ten}
.meas tran startup_peak_v max v(vneg) from={ten} to={tstop}

.control
set num_threads=1
save v(vneg) v(en) v(vdd)
* ngspice folds save and foreach lines to lower case but keeps shell lines, so the scripts run on shell
* lines and the lists are read back from the run folder
shell python3 $ROOT/scripts/pump_figures.py --vectors | dd of=figures.vectors status=none
save `cat figures.vectors`
run
meas tran vneg_settled avg v(vneg) from=4.5u to=5.5u
let half = 0.5*mean(v(vdd))
let v90 = 0.9*vneg_settled
meas tran enable_at when v(en)=$&half rise=1
meas tran reach_at when v(vneg)=$&v90 fall=1
let startup_us = (reach_at - enable_at)*1e6
print startup_us
write figures.raw v(en) `cat figures.vectors`
quit
.endc

.end
