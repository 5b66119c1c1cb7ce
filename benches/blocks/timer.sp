timer block: swaps and runts over the ramp range, loop delay, trip point and start-up
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param icharge=4.5u
vsupply vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vlogic vddl 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
ibiasa ib_cmpa 0 dc 2u pwl(0 2u 1 2u)
ibiasb ib_cmpb 0 dc 2u pwl(0 2u 1 2u)

* threshold from the taps
vthreshold vths 0 0.5
rthreshold vths vth 25k
xdecouple vth 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* copy of the mirror steering
* 165 fF stands for the mirror's output and cascode drains, both switches and the wire
icharge vdd steer {icharge}
csteer steer 0 165f
xsteera steer cha capa 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsteerb steer chb capb 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge switches for the start-up with both capacitors high
vprecharge pre 0 0
vprelevel prelevel 0 0.7
xprea prelevel pre capa 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpreb prelevel pre capb 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ramp sources for the delay and trip runs, disconnected otherwise
vrampa rampa 0 0
rrampa rampa capa 1e12
vholdb holdb 0 0
rholdb holdb capb 1e12

xtimer vdd 0 ib_cmpa ib_cmpb vth capa capb cha chb osc timer
xsync 0 osc 0 0 vddl vddl syncq sky130_fd_sc_hd__dfxtp_1
cosc osc 0 50f

.control
set num_threads=1
save v(capa) v(capb) v(cha) v(chb) v(osc) v(vth) i(vsupply) v(xtimer.r) v(xtimer.s) v(xtimer.q) v(xtimer.qb)
let vsup = @vsupply[dc]
let half = vsup / 2
let low = 0.2 * vsup
let high = 0.8 * vsup

* trip point against supply
* the dc sweeps run before any transient, because after them every point fell into gmin stepping
alter rrampa 1
alter rholdb 1
* capb held high keeps qb low, so q falls exactly where r sets the latch
alter @vholdb[pwl] = [ 0 0.7 1 0.7 ]
alter vholdb dc = 0.7
alter vrampa dc = 0.46
foreach supply 1.62 1.8 1.98
  alter vsupply dc = $supply
  alter vlogic dc = $supply
  dc vrampa 0.46 0.54 0.00005
  let point = -1
  let middle = $supply / 2
  meas dc point when v(xtimer.q)=$&middle fall=1
  if $supply = 1.62
    set triplow = "$&point"
  end
  if $supply = 1.8
    set tripmiddle = "$&point"
  end
  if $supply = 1.98
    set triphigh = "$&point"
  end
  destroy
end
if $triplow > 0
if $tripmiddle > 0
if $triphigh > 0
  let trips = vector(3)
  let trips[0] = $triplow
  let trips[1] = $tripmiddle
  let trips[2] = $triphigh
  let trip_shift_mv = (vecmax(trips) - vecmin(trips)) * 1000
  echo "trip_shift_mv = $&trip_shift_mv"
end
end
end
alter vsupply dc = $&vsup
alter vlogic dc = $&vsup
dc vrampa 0.46 0.54 0.00005
let point = -1
meas dc point when v(xtimer.q)=$&half fall=1
if point > 0
  let trip_offset_mv = (point - 0.5) * 1000
  echo "trip_offset_mv = $&trip_offset_mv"
end
destroy
alter vholdb dc = 0
alter rrampa 1e12
alter rholdb 1e12

* start-up with both capacitors above threshold, then the period at 4.5 uA
alter @vprecharge[pwl] = [ 0 $&vsup 10n $&vsup 11n 0 ]
tran 50p 1.2u uic
let edge = -1
meas tran edge when v(osc)=$&half rise=3
if edge > 0
  echo "start_both_high_ok = 1"
else
  echo "start_both_high_ok = 0"
end
let fall1 = -1
let fall2 = -1
meas tran fall1 when v(cha)=$&half fall=3
meas tran fall2 when v(cha)=$&half fall=4
if fall2 > fall1
  if fall1 > 0
    let period_ns = (fall2 - fall1) * 1e9
    echo "period_ns = $&period_ns"
    let level = -1
    meas tran level find v(capb) when v(chb)=$&half rise=3
    if level > -1
      let vempty_mv = level * 1000
      echo "vempty_mv = $&vempty_mv"
    end
    let peak = -1
    meas tran peak max v(capa) from=$&fall1 to=$&fall2
    if peak > 0
      let vpeak_mv = peak * 1000
      echo "vpeak_mv = $&vpeak_mv"
    end
    * the charging current comes from vdd too and is taken off
    let supply = 1
    meas tran supply avg i(vsupply) from=$&fall1 to=$&fall2
    if supply < 0
      let idd_timer_ua = -supply * 1e6 - 4.5
      echo "idd_timer_ua = $&idd_timer_ua"
    end
  end
end
alter @vprecharge[pwl] = [ 0 0 1u 0 ]

* swaps, runts and loop delay over at least 64 periods at each slope
* A charging current of 1 pF times the slope gives the ramp, started hard from all nodes at 0 V.
* Counts run from the middle of a ramp on capa to the middle of a later one, where every output
* rests. A runt is an excursion of a comparator or latch output past 20% of its swing that turns
* back before 80%. A missed swap is a ramp past 0.48 V without a swap, or a swap without such a ramp.
* With the trapezoidal rule, 2 ns steps skip the comparator's snap and show false runts, so
* these runs use gear with a tight trtol and steps of at most 1 ns.
option method=gear trtol=1
foreach slope 0.35 0.5 5 6.5
  if $slope = 0.35
    set tag = "0p35"
    set delayname = "delay_0p35_ns"
  end
  if $slope = 0.5
    set tag = "0p5"
    set delayname = "delay_0p5_ns"
  end
  if $slope = 5
    set tag = "5"
    set delayname = "delay_5_ns"
  end
  if $slope = 6.5
    set tag = "6p5"
    set delayname = "delay_6p5_ns"
  end
  let current = $slope * 1e-6
  let stop = 85e-12 / current
  let step = stop / 20000
  if step > 1e-9
    let step = 1e-9
  end
  alter icharge dc = $&current
  tran $&step $&stop 0 $&step uic
  let current = $slope * 1e-6

  let swapa3 = -1
  let swapnext = -1
  let swapafter = -1
  let swapalast = -1
  let swapprevious = -1
  meas tran swapa3 when v(cha)=$&half fall=3
  meas tran swapnext when v(chb)=$&half fall=1 from=$&swapa3
  meas tran swapafter when v(cha)=$&half fall=1 from=$&swapnext
  meas tran swapalast when v(cha)=$&half fall=last
  let begin = swapalast - 1.5 * (swapnext - swapa3)
  meas tran swapprevious when v(chb)=$&half fall=1 from=$&begin
  let start = (swapnext + swapafter) / 2
  let finish = (swapprevious + swapalast) / 2
  if swapa3 > 0
  if swapnext > swapa3
  if finish > start
    let points = length(time)
    let window = (time gt start) * (time lt finish)
    let inside = window[0,points-2]

    let above = v(cha) gt half
    let edges = abs(above[1,points-1] - above[0,points-2]) * inside
    let swapsa = mean(edges) * (points - 1) / 2
    let above = v(chb) gt half
    let edges = abs(above[1,points-1] - above[0,points-2]) * inside
    let swapsb = mean(edges) * (points - 1) / 2

    let above = v(capa) gt 0.48
    let edges = abs(above[1,points-1] - above[0,points-2]) * inside
    let rampsa = mean(edges) * (points - 1) / 2
    let above = v(capb) gt 0.48
    let edges = abs(above[1,points-1] - above[0,points-2]) * inside
    let rampsb = mean(edges) * (points - 1) / 2
    let missed = abs(rampsa - swapsa) + abs(rampsb - swapsb)

    * comparator outputs rest low between swaps
    let above = v(xtimer.r) gt low
    let edges = abs(above[1,points-1] - above[0,points-2]) * inside
    let lowedges = mean(edges) * (points - 1)
    let above = v(xtimer.r) gt high
    let edges = abs(above[1,points-1] - above[0,points-2]) * inside
    let highedges = mean(edges) * (points - 1)
    let runts = (lowedges - highedges) / 2
    let above = v(xtimer.s) gt low
    let edges = abs(above[1,points-1] - above[0,points-2]) * inside
    let lowedges = mean(edges) * (points - 1)
    let above = v(xtimer.s) gt high
    let edges = abs(above[1,points-1] - above[0,points-2]) * inside
    let highedges = mean(edges) * (points - 1)
    let runts = runts + (lowedges - highedges) / 2

    * latch outputs make one full edge a swap
    let above = v(xtimer.q) gt low
    let edges = abs(above[1,points-1] - above[0,points-2]) * inside
    let lowedges = mean(edges) * (points - 1)
    let above = v(xtimer.q) gt high
    let edges = abs(above[1,points-1] - above[0,points-2]) * inside
    let highedges = mean(edges) * (points - 1)
    let runts = runts + (lowedges + highedges) / 2 - swapsa - swapsb
    let above = v(xtimer.qb) gt low
    let edges = abs(above[1,points-1] - above[0,points-2]) * inside
    let lowedges = mean(edges) * (points - 1)
    let above = v(xtimer.qb) gt high
    let edges = abs(above[1,points-1] - above[0,points-2]) * inside
    let highedges = mean(edges) * (points - 1)
    let runts = runts + (lowedges + highedges) / 2 - swapsa - swapsb

    let periods = swapsa
    if swapsb < swapsa
      let periods = swapsb
    end
    echo "periods_$tag = $&periods"
    if periods > 63
      echo "runts_$tag = $&runts"
      echo "missed_$tag = $&missed"
    end

    * The swap can come before capa reaches vth, so the crossing is extrapolated from the ramp.
    let before = swapalast - 0.225e-12 / current
    let cross45 = -1
    let cross49 = -1
    let level = -1
    meas tran cross45 when v(capa)=0.45 rise=1 from=$&before
    meas tran cross49 when v(capa)=0.49 rise=1 from=$&before
    if cross45 > 0
    if cross49 > cross45
    if swapalast > cross49
      meas tran level find v(vth) at=$&cross49
      let crossing = cross49 + (level - 0.49) * (cross49 - cross45) / 0.04
      let delay = (swapalast - crossing) * 1e9
      echo "$delayname = $&delay"
    end
    end
    end
  end
  end
  end
  destroy
end
alter icharge dc = 4.5u
option method=trap trtol=7

* loop delay on a voltage ramp at 4.5 and 0.5 mV/ns
* a voltage ramp drives capa, so the crossing exists even when the comparator trips early
* a pulse on capb sets q first
alter rrampa 1
alter rholdb 1
alter @vholdb[pwl] = [ 0 0.7 8n 0.7 9n 0 ]
alter @vrampa[pwl] = [ 0 0.4 12n 0.4 60n 0.616 ]
tran 10p 60n
let cross = -1
let edge = -1
meas tran cross when v(capa)=v(vth) rise=1
meas tran edge when v(cha)=$&half fall=1
if cross > 0
  if edge > 0
    let delay_fast_ns = (edge - cross) * 1e9
    echo "delay_fast_ns = $&delay_fast_ns"
  end
end
alter @vrampa[pwl] = [ 0 0.46 12n 0.46 212n 0.56 ]
tran 20p 212n
let cross = -1
let edge = -1
meas tran cross when v(capa)=v(vth) rise=1
meas tran edge when v(cha)=$&half fall=1
if cross > 0
  if edge > 0
    let delay_slow_ns = (edge - cross) * 1e9
    echo "delay_slow_ns = $&delay_slow_ns"
  end
end

* start-up from all nodes at 0 V, with both ramp sources off the capacitors again
alter rrampa 1e12
alter rholdb 1e12
alter @vsupply[pwl] = [ 0 0 20n $&vsup ]
alter @vlogic[pwl] = [ 0 0 20n $&vsup ]
tran 50p 1.2u uic
let edge = -1
meas tran edge when v(osc)=$&half rise=3
if edge > 0
  echo "start_zero_ok = 1"
else
  echo "start_zero_ok = 0"
end

* start-up on a 10 us supply ramp with late bias
* the bias sinks stay off for 5 us and reach 2 uA at 8 us, as the bias cell does at ss_cold
alter @vsupply[pwl] = [ 0 0 10u $&vsup ]
alter @vlogic[pwl] = [ 0 0 10u $&vsup ]
alter @ibiasa[pwl] = [ 0 0 5u 0 8u 2u ]
alter @ibiasb[pwl] = [ 0 0 5u 0 8u 2u ]
tran 0.2n 20u 0 1n uic
let edge = -1
meas tran edge when v(osc)=$&half cross=3 from=12u
if edge > 0
  echo "start_ramp_ok = 1"
else
  echo "start_ramp_ok = 0"
end
.endc
.end
