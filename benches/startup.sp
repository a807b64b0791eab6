disrev start-up: power-up with enable low, then enable raised under load

.include ../spice/negpump.spice

.param iload=200u
.param tramp=10u
.param ten={tramp + 0.3225u}
.param tstop={ten + 5u}

* supply and reference ramp together from zero
vsup vdd 0 pwl(0 0 {tramp} {vdd})
vrefsrc vref_s 0 pwl(0 0 {tramp} {vref})
rref vref_s vref 100

* clock from a gate on the ramping supply, so its swing follows vdd
vclk clk_p 0 pulse({vdd} 0 10n 0.3n 0.3n 24.7n 50n)
xclkp clk_s clk_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclkn clk_s clk_p 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
rclk clk_s clk 1k

* enable a little after the ramp, mid half-period, or tied to the supply with tied=1
.param tied=0
vensrc en_p 0 pwl(0 0 {ten} 0 {ten+0.3n} {vdd})
bensrc en_s 0 v = {tied} > 0.5 ? v(vdd) : v(en_p)
ren en_s en 10k

* load rising with the supply, full from 1.62 V
bload 0 vneg i={iload}*min(1, max(0, v(vdd))/1.62)
xdut vdd 0 vneg vref clk en negpump

.tran 0.5n {tstop}

.meas tran vneg_enable_v find v(vneg) at={ten}
.meas tran startup_peak_v max v(vneg) from={ten} to={tstop}
.meas tran ramp_peak_v max v(vneg) from=0 to={ten}

.control
set num_threads=1
save v(vneg) v(en) v(vdd)
* ngspice folds save and foreach lines to lower case but keeps shell lines, so the scripts run on shell
* lines and the lists are read back from the run folder
shell python3 "$ROOT/scripts/pump_figures.py" --vectors --no-loop | dd of=figures.vectors status=none
save `cat figures.vectors`
run
let supply = v(vdd)
let tail_end = time[length(time)-1]
let tail_start = tail_end - 1u
meas tran vneg_settled avg v(vneg) from=$&tail_start to=$&tail_end
let half = 0.5*supply[length(supply)-1]
let v90 = 0.9*vneg_settled
meas tran enable_at when v(en)=$&half rise=1
meas tran reach_at when v(vneg)=$&v90 fall=1 from=$&enable_at
let startup_us = (reach_at - enable_at)*1e6
print startup_us
write figures.raw v(en) `cat figures.vectors`
quit
.endc

.end
