disrev clock: enable raised with the clock held low, then the clock stopped high in regulation and restarted

.include ../spice/negpump.spice

.param iload=200u
.param ten=0.5225u
.param tstart=2.5u
.param tstop_clock=4.52u
.param trestart=6.52u
.param tstop=8u

vsup vdd 0 {vdd}
vrefsrc vref_s 0 {vref}
rref vref_s vref 100

* clock held low until tstart, held high for 2 us from the middle of a high half-period, then running again
vclk clk_p 0 pulse(0 {vdd} 10n 0.3n 0.3n 24.7n 50n)
bclk clk_s 0 v = time < {tstart} ? 0 : (time > {tstop_clock} && time < {trestart} ? {vdd} : v(clk_p))
rclk clk_s clk 1k

vensrc en_s 0 pwl(0 0 {ten} 0 {ten+0.3n} {vdd})
ren en_s en 10k

iload 0 vneg {iload}
xdut vdd 0 vneg vref clk en negpump

.tran 0.5n {tstop}

.meas tran clock_peak_v max v(vneg) from={ten} to={tstop}
.meas tran vneg_stopped_v find v(vneg) at={trestart}
.meas tran vneg_restart_v avg v(vneg) from={tstop-0.5u} to={tstop}

.control
set num_threads=1
save v(vneg) v(en) v(clk)
* ngspice folds save and foreach lines to lower case but keeps shell lines, so the scripts run on shell
* lines and the lists are read back from the run folder
shell python3 "$ROOT/scripts/pump_figures.py" --vectors --no-loop | dd of=figures.vectors status=none
save `cat figures.vectors`
run
write figures.raw v(en) v(clk) `cat figures.vectors`
quit
.endc

.end
