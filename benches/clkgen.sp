clkgen phase timing, supply current, req sampling and clock stop

* the drivers and the comparator have their own supplies, so i(vcg) is clkgen alone
vcg vdd 0 {vdd}
vdrv vddd 0 {vdd}
vcmp vddc 0 {vdd}

* clock, 45% duty until 255 ns and 55% after, held high from the rise at 1260 ns to the fall at 2787.5 ns,
* with a side a window open
vc45 c45 0 pulse(0 {vdd} 10n 0.3n 0.3n 22.2n 50n)
vc55 c55 0 pulse(0 {vdd} 10n 0.3n 0.3n 27.2n 50n)
bclk clks 0 v = time < 255n ? v(c45) : (time < 1270n ? v(c55) : (time < 2770n ? {vdd} : v(c55)))
rclk clks clk 1k

* en rises once both latches have sampled it low, and falls while a side a window is open
ven ens 0 pwl(0 0 40n 0 40.3n {vdd} 3025n {vdd} 3025.3n 0)
ren ens en 10k

* nbias from a comparator, whose output is left open
vrefsrc vref 0 {vref}
xbias 0 vref en bias_req nbias vddc 0 comparator

* req held to 500 ns, then 15 ns across a rising clock edge, 500 ns low, high again mid half-period
vreq reqs 0 pwl(0 {vdd} 500n {vdd} 500.3n 0 700n 0 700.3n {vdd} 715n {vdd} 715.3n 0
+ 1222n 0 1222.3n {vdd})
rreq reqs req 10k

xdut clk en req nbias phai phbi gtai gtbi ggai ggbi dis vdd 0 clkgen

* drivers and core input stages
xdpa phai pa vddd 0 driver
xdpb phbi pb vddd 0 driver
xdta gtai ta vddd 0 driver
xdtb gtbi tb vddd 0 driver
xdga ggai ga vddd 0 driver
xdgb ggbi gb vddd 0 driver
cpa pa 0 0.35p
cpb pb 0 0.35p
cta ta 0 0.03p
ctb tb 0 0.03p
cga ga 0 0.03p
cgb gb 0 0.03p
cdis dis 0 10f

.save v(vdd) v(clk) v(req) v(phai) v(phbi) v(pa) v(pb) v(ta) v(tb) v(ga) v(gb) v(dis) i(vcg)
.tran 50p 3085n

.control
set num_threads=1
run
let vh = v(vdd)[0]/2

* supply current, pumping at 45% duty and parked with req low
* meas results go to /dev/null so that the log holds only the figures
meas tran irun avg i(vcg) from=100n to=250n > /dev/null
meas tran iidle avg i(vcg) from=800n to=1200n > /dev/null
let run_ua = -irun*1e6
let idle_ua = -iidle*1e6

* rising edges per pin, whole run, from the release of req to the fall of en, and after the restart
let npts = length(time)
let late = (time[1,npts-1] gt 500n) & (time[1,npts-1] lt 3020n)
let restart = time[1,npts-1] gt 2787n
foreach pin pa pb ta tb
  let dig = v($pin) gt vh
  let rise = pos(dig[1,npts-1] - dig[0,npts-2])
  let all_$pin = mean(rise)*length(rise)
  let late_$pin = mean(rise*late)*length(rise)
  let restart_$pin = mean(rise*restart)*length(rise)
end

* guards and gta on-time of every window that opens before 3000 ns, from the second window of each side
* gg stays high through the first window after enable, so that window has no gg rise to time, and en cuts the side a
* window that opens at 3010 ns
let early = time[1,npts-1] lt 3000n
foreach pin ta tb
  let dig = v($pin) gt vh
  let rise = pos(dig[1,npts-1] - dig[0,npts-2])
  let early_$pin = mean(rise*early)*length(rise)
end
let guard_d45 = 1
let guard_d55 = 1
let guard_late = 1
let on_d45 = 1
let on_d55 = 1
let on_late = 1
let count_d45 = 0
let count_d55 = 0
foreach side a b
  let k = 1
  let count = early_t$side
  while k le count
    meas tran tgr when v(t$side)=$&vh rise=$&k > /dev/null
    if tgr gt 110n
      meas tran tgf when v(t$side)=$&vh fall=1 from=$&tgr > /dev/null
      meas tran tpr when v(p$side)=$&vh rise=last to=$&tgr > /dev/null
      meas tran tpf when v(p$side)=$&vh fall=1 from=$&tpr > /dev/null
      meas tran tqr when v(g$side)=$&vh rise=last to=$&tpr > /dev/null
      meas tran tqf when v(g$side)=$&vh fall=1 from=$&tqr > /dev/null
      let low = tpr - tqr
      if tgr - tpr lt low
        let low = tgr - tpr
      end
      if tpf - tgf lt low
        let low = tpf - tgf
      end
      if tqf - tpf lt low
        let low = tqf - tpf
      end
      let on = tgf - tgr
      if tgr gt 60n & tgr lt 255n
        let count_d45 = count_d45 + 1
        if low lt guard_d45
          let guard_d45 = low
        end
        if on lt on_d45
          let on_d45 = on
        end
      end
      if tgr gt 310n & tgr lt 500n
        let count_d55 = count_d55 + 1
        if low lt guard_d55
          let guard_d55 = low
        end
        if on lt on_d55
          let on_d55 = on
        end
      end
      if tgr gt 500n
        if low lt guard_late
          let guard_late = low
        end
        if on lt on_late
          let on_late = on
        end
      end
    end
    let k = k + 1
  end
end

* dead time after every window while req is held
let dead_d45 = 1
let dead_d55 = 1
let deadmax_d45 = 0
let deadmax_d55 = 0
let pairs_d45 = 0
let pairs_d55 = 0
foreach pair 1 2
  if $pair eq 1
    set first = pa
    set second = pb
  else
    set first = pb
    set second = pa
  end
  let k = 1
  while k le all_$first
    meas tran tf when v($first)=$&vh fall=$&k > /dev/null
    if tf gt 500n
      break
    end
    meas tran tr when v($second)=$&vh rise=1 from=$&tf > /dev/null
    let dead = tr - tf
    if tf gt 60n & tf lt 255n
      let pairs_d45 = pairs_d45 + 1
      if dead lt dead_d45
        let dead_d45 = dead
      end
      if dead gt deadmax_d45
        let deadmax_d45 = dead
      end
    end
    if tf gt 310n & tf lt 500n
      let pairs_d55 = pairs_d55 + 1
      if dead lt dead_d55
        let dead_d55 = dead
      end
      if dead gt deadmax_d55
        let deadmax_d55 = dead
      end
    end
    let k = k + 1
  end
end

* first window after req rises mid half-period
meas tran treq when v(req)=$&vh rise=last > /dev/null
meas tran tfa when v(pa)=$&vh rise=1 from=$&treq > /dev/null
meas tran tfb when v(pb)=$&vh rise=1 from=$&treq > /dev/null
let start = tfa
if tfb lt tfa
  let start = tfb
end
let latency_ns = (start - treq)*1e9
meas tran tedge when v(clk)=$&vh cross=last to=$&start > /dev/null
let sample_ns = (start - tedge)*1e9

* clock stop: dis rises within the detector's time of the last clock edge, and every phase parks
meas tran tstop when v(clk)=$&vh cross=last to=2780n > /dev/null
meas tran tdis when v(dis)=$&vh rise=1 from=1270n > /dev/null
let clock_stop_us = (tdis - tstop)*1e6
let parked_from = tdis + 50n

* parked with req low, with the clock stopped and after en falls, and dis high from enable to the first window
* with the clock stopped and after en falls, parked means pa, pb, ta and tb low with ga and gb high
let parked = 1
foreach pin pa pb ta tb ga gb
  meas tran peak_req max v($pin) from=800n to=1195n > /dev/null
  if peak_req gt 0.1*vh
    let parked = 0
  end
end
if parked_from gt 2780n
  let parked = 0
  let parked_from = 2700n
end
foreach pin pa pb ta tb
  meas tran peak_stop max v($pin) from=$&parked_from to=2790n > /dev/null
  meas tran peak_en max v($pin) from=3055n to=3085n > /dev/null
  if peak_stop gt 0.1*vh | peak_en gt 0.1*vh
    let parked = 0
  end
end
foreach pin ga gb
  meas tran least_stop min v($pin) from=$&parked_from to=2790n > /dev/null
  meas tran least_en min v($pin) from=3055n to=3085n > /dev/null
  if least_stop lt 1.9*vh | least_en lt 1.9*vh
    let parked = 0
  end
end

* dis and gg stay high from enable and from the restart until the first window, and dis is low in between
meas tran tfirst_a when v(phai)=$&vh rise=1 > /dev/null
meas tran tfirst_b when v(phbi)=$&vh rise=1 > /dev/null
meas tran tlast_a when v(pa)=$&vh fall=1 > /dev/null
meas tran tlast_b when v(pb)=$&vh fall=1 > /dev/null
meas tran trestart_a when v(phai)=$&vh rise=1 from=2790n > /dev/null
meas tran trestart_b when v(phbi)=$&vh rise=1 from=2790n > /dev/null
let tfirst = min(tfirst_a, tfirst_b)
let tlast = min(tlast_a, tlast_b)
let trestart = min(trestart_a, trestart_b)
meas tran dis_start min v(dis) from=41n to=$&tfirst > /dev/null
meas tran ga_start min v(ga) from=41n to=$&tlast > /dev/null
meas tran gb_start min v(gb) from=41n to=$&tlast > /dev/null
meas tran dis_wait min v(dis) from=$&parked_from to=$&trestart > /dev/null
let run_from = tlast + 20n
let run_again = trestart + 30n
meas tran dis_run max v(dis) from=$&run_from to=1260n > /dev/null
meas tran dis_run_again max v(dis) from=$&run_again to=3020n > /dev/null
meas tran dis_off min v(dis) from=3055n to=3085n > /dev/null
if dis_start lt 1.9*vh | ga_start lt 1.9*vh | gb_start lt 1.9*vh | dis_wait lt 1.9*vh
  let parked = 0
end
if dis_run gt 0.1*vh | dis_run_again gt 0.1*vh | dis_off lt 1.9*vh
  let parked = 0
end

* windows after req is released: one per pin and side, every guard at least 1 ns, two or more after the restart
* gg has no rise before the first window after the restart, so gg is held to each window by the guards alone
let windows = late_ta + late_tb
let windows_whole = 1
if late_pa ne late_ta | late_pb ne late_tb | restart_ta + restart_tb lt 2
  let windows_whole = 0
end
if guard_late lt 1n | on_late le 0
  let windows_whole = 0
end

* a duty with fewer than six windows or pairs fails every timing figure
if count_d45 lt 6 | pairs_d45 lt 6
  let guard_d45 = 0
  let on_d45 = 0
  let dead_d45 = 0
  let deadmax_d45 = 1
end
if count_d55 lt 6 | pairs_d55 lt 6
  let guard_d55 = 0
  let on_d55 = 0
  let dead_d55 = 0
  let deadmax_d55 = 1
end

let dead_d45_ns = dead_d45*1e9
let dead_d55_ns = dead_d55*1e9
let dead_max_d45_ns = deadmax_d45*1e9
let dead_max_d55_ns = deadmax_d55*1e9
let guard_d45_ns = guard_d45*1e9
let guard_d55_ns = guard_d55*1e9
let gta_on_d45_ns = on_d45*1e9
let gta_on_d55_ns = on_d55*1e9
let guard_req_ns = guard_late*1e9
let dead_ns = dead_d45_ns
if dead_d55_ns lt dead_ns
  let dead_ns = dead_d55_ns
end
let dead_max_ns = dead_max_d45_ns
if dead_max_d55_ns gt dead_max_ns
  let dead_max_ns = dead_max_d55_ns
end
let guard_ns = guard_d45_ns
if guard_d55_ns lt guard_ns
  let guard_ns = guard_d55_ns
end
let gta_on_ns = gta_on_d45_ns
if gta_on_d55_ns lt gta_on_ns
  let gta_on_ns = gta_on_d55_ns
end

print dead_d45_ns dead_max_d45_ns guard_d45_ns gta_on_d45_ns
print dead_d55_ns dead_max_d55_ns guard_d55_ns gta_on_d55_ns
print dead_ns dead_max_ns guard_ns gta_on_ns
print run_ua idle_ua latency_ns sample_ns
print windows windows_whole guard_req_ns parked clock_stop_us

* stop here, because batch mode would otherwise run the transient a second time
quit
.endc

.end
