disrev pump core: phases at the core pins, output held at -1.0 V

.include ../spice/driver.spice
.include ../spice/pumpcore.spice
.include ../spice/clamp.spice

* one window on each side in every 150 ns, about 200 uA at -1.0 V
.param period=150n guard=1.5n edge=0.3n
.param tstart=300n tstep=450n tstop=750n

vsup vdd 0 {vdd}
vrefsrc vref_s 0 {vref}
rref vref_s vref 100

* phases as the clock generator makes them, one guard apart, through the real drivers
vgga gga_s 0 pulse(0 {vdd} 10n {edge} {edge} 21n {period})
vpha pha_s 0 pulse(0 {vdd} {10n+guard} {edge} {edge} 18n {period})
vgta gta_s 0 pulse(0 {vdd} {10n+2*guard} {edge} {edge} 15n {period})
vggb ggb_s 0 pulse(0 {vdd} 85n {edge} {edge} 21n {period})
vphb phb_s 0 pulse(0 {vdd} {85n+guard} {edge} {edge} 18n {period})
vgtb gtb_s 0 pulse(0 {vdd} {85n+2*guard} {edge} {edge} 15n {period})
rgga gga_s gga_r 1k
rpha pha_s pha_r 1k
rgta gta_s gta_r 1k
rggb ggb_s ggb_r 1k
rphb phb_s phb_r 1k
rgtb gtb_s gtb_r 1k
xdgga gga_r gga vdd 0 driver
xdpha pha_r pha vdd 0 driver
xdgta gta_r gta vdd 0 driver
xdggb ggb_r ggb vdd 0 driver
xdphb phb_r phb vdd 0 driver
xdgtb gtb_r gtb vdd 0 driver
vdis dis_s 0 0
rdis dis_s dis 10k

* output held at -1.0 V, then at -0.9 V for the output resistance
xcore pha phb gta gtb gga ggb vneg vneg vdd 0 pumpcore
xclamp dis vneg vref vdd 0 clamp
vout vneg_s 0 pwl(0 -1.0 {tstep} -1.0 {tstep+1n} -0.9)
rout vneg_s vneg 1

.tran 0.5n {tstop}

.meas tran q_out integ i(vout) from={tstart} to={tstart+period}
.meas tran q_vdd integ i(vsup) from={tstart} to={tstart+period}
.meas tran q_raised integ i(vout) from={tstop-period} to={tstop}
.meas tran q_phase_pc param='-q_out/2*1e12'
.meas tran i_out_ua param='-q_out/period*1e6'
.meas tran r_out_ohm param='0.1*period/abs(q_raised-q_out)'
* charge per window for each volt of output, for the model
.meas tran c_window_pf param='abs(q_raised-q_out)/2/0.1*1e12'
.meas tran overhead_pct param='100*(q_vdd/q_out-1)'
.meas tran fly_rest find v(xcore.fly_a) at={tstart+149n}
.meas tran fly_rest_mv param='1000*abs(fly_rest)'
.meas tran mo_high find v(xcore.mo_a) at={tstart+20n}
.meas tran ng_low find v(xcore.ng_a) at={tstart+140n}
.meas tran i_clamp avg @m.xclamp.xmcl.msky130_fd_pr__nfet_01v8[id] from={tstart} to={tstep}
.meas tran clamp_ua param='1e6*abs(i_clamp)'

* windows of side a for the control section
.csparam period_from={tstart}
.csparam period_to={tstart+period}
.csparam window_from={tstart+13n}
.csparam window_to={tstart+29n}
.csparam recharge_to={tstart+84n}

.control
set num_threads=1
save i(vout) i(vsup) v(xcore.fly_a) v(xcore.mo_a) v(xcore.ng_a) @m.xclamp.xmcl.msky130_fd_pr__nfet_01v8[id]
* ngspice folds save and foreach lines to lower case but keeps shell lines, so the scripts run on shell
* lines and the lists are read back from the run folder
shell python3 "$ROOT/scripts/reverse_charge.py" --vectors | dd of=reverse.vectors status=none
shell python3 "$ROOT/scripts/reverse_charge.py" --between fly_a vss | dd of=ground.vectors status=none
shell python3 "$ROOT/scripts/reverse_charge.py" --between drv_a vdd | dd of=pullup.vectors status=none
save `cat reverse.vectors`
save `cat ground.vectors`
save `cat pullup.vectors`
run
write reverse.raw `cat reverse.vectors`

meas tran q_packet integ i(vout) from=$&period_from to=$&period_to
let packet = abs(q_packet)/2

* core devices are found by what they join, because an extracted core renumbers them
let ground = 0*time
foreach finger `cat ground.vectors`
  let ground = ground + $finger
end
let pullup = 0*time
foreach finger `cat pullup.vectors`
  let pullup = pullup + $finger
end

* charge let in from vss through the ground switch during the window
meas tran q_leak integ ground from=$&window_from to=$&window_to
let leakin_pct = 100*abs(q_leak)/packet

* charge through the drv pull-up beyond the packet, bottom plate and fly parasitics together
meas tran q_recharge integ pullup from=$&window_to to=$&recharge_to
let bottom_ratio_pct = 100*(abs(q_recharge)/packet - 1)
print leakin_pct bottom_ratio_pct
quit
.endc

.end
