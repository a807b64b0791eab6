disrev pump: regulated output from the regulated state

.include ../spice/negpump.spice

.param iload=200u
.param tsettle=0.3u
* windows sized by loop cycles at the slowest crossing (ss, low passives, 1.62 V, -40 C), where a cycle takes
* up to 0.31 us at 200 uA and 1.4 us at 20 uA, against the 10 and 4 cycles that the measurement asks for
.param cycles={iload > 100u ? 13 : 5}
.param cycle_time={iload > 100u ? 0.31u : 1.4u}
.param tstop={tsettle + cycles*cycle_time}

* supply, reference and clock, each through a source resistance
vsup vdd 0 {vdd}
vrefsrc vref_s 0 {vref}
rref vref_s vref 100
vclk clk_s 0 pulse(0 {vdd} 10n 0.3n 0.3n 24.7n 50n)
rclk clk_s clk 1k
vensrc en_s 0 {vdd}
ren en_s en 10k

* load and the top cell
iload 0 vneg {iload}
xdut vdd 0 vneg vref clk en negpump

* regulated state: flying nodes at vss, ground-switch gates boosted low with their boost nodes at vss, clamp gate at vneg
.ic v(vneg)=-1.0 v(xdut.xcore.fly_a)=0 v(xdut.xcore.fly_b)=0
.ic v(xdut.xcore.ng_a)={-0.55*vdd} v(xdut.xcore.ng_b)={-0.55*vdd} v(xdut.xclamp.cg)=-1.0
.ic v(xdut.xcore.bg_a)=0 v(xdut.xcore.bg_b)=0
* clock generator running: clock activity up, clamp released and ground switches enabled
.ic v(xdut.xclkgen.activity)={vdd} v(xdut.xclkgen.bucket)={vdd}
.ic v(xdut.xclkgen.release_b)=0 v(xdut.xclkgen.running_b)=0
.tran 0.5n {tstop} {tsettle}

* mean output, supply current and efficiency come from the post script, read between like states of the loop
.meas tran vout_pp pp v(vneg) from={tsettle} to={tstop}
.meas tran ripple_mv param='vout_pp*1000'

.control
set num_threads=1
save v(vneg) i(vsup)
* ngspice folds save and foreach lines to lower case but keeps shell lines, so the scripts run on shell
* lines and the lists are read back from the run folder
shell python3 "$ROOT/scripts/reverse_charge.py" --vectors | dd of=reverse.vectors status=none
shell python3 "$ROOT/scripts/pump_figures.py" --vectors | dd of=figures.vectors status=none
save `cat reverse.vectors`
save `cat figures.vectors`
run
write reverse.raw `cat reverse.vectors`
write figures.raw `cat figures.vectors`
quit
.endc

.end
