disrev disable: enable dropped mid-window in regulation, under load

.include ../spice/negpump.spice

.param iload=200u
.param toff=0.5225u
.param tstop=3u

vsup vdd 0 {vdd}
vrefsrc vref_s 0 {vref}
rref vref_s vref 100
vclk clk_s 0 pulse(0 {vdd} 10n 0.3n 0.3n 24.7n 50n)
rclk clk_s clk 1k
vensrc en_s 0 pwl(0 {vdd} {toff} {vdd} {toff+0.3n} 0)
ren en_s en 10k

iload 0 vneg {iload}
xdut vdd 0 vneg vref clk en negpump

* regulated state: flying nodes at vss, ground-switch gates boosted low with their boost nodes at vss, clamp gate at vneg
.ic v(vneg)=-1.0 v(xdut.xcore.fly_a)=0 v(xdut.xcore.fly_b)=0
.ic v(xdut.xcore.ng_a)={-0.55*vdd} v(xdut.xcore.ng_b)={-0.55*vdd} v(xdut.xclamp.cg)=-1.0
.ic v(xdut.xcore.bg_a)=0 v(xdut.xcore.bg_b)=0
* clock generator running: clock activity up, clamp released and ground switches enabled
.ic v(xdut.xclkgen.activity)={vdd} v(xdut.xclkgen.bucket)={vdd}
.ic v(xdut.xclkgen.release_b)=0 v(xdut.xclkgen.running_b)=0
.tran 0.5n {tstop} 0.3u

.meas tran vneg_off_v find v(vneg) at={tstop-1n}
.meas tran vneg_off_max max v(vneg) from={toff} to={tstop}

.control
set num_threads=1
save v(vneg) v(en)
* ngspice folds save and foreach lines to lower case but keeps shell lines, so the scripts run on shell
* lines and the lists are read back from the run folder
shell python3 "$ROOT/scripts/pump_figures.py" --vectors --no-loop | dd of=figures.vectors status=none
save `cat figures.vectors`
run
write figures.raw `cat figures.vectors`
quit
.endc

.end
