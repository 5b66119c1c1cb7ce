timer block: period, loop delay, start-up and trip point
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param icharge=4.5u
vsupply vdd 0 {vdd}
vlogic vddl 0 {vdd}
ibiasa ib_cmpa 0 dc 2u pwl(0 2u 1 2u)
ibiasb ib_cmpb 0 dc 2u pwl(0 2u 1 2u)

* threshold from the taps
vthreshold vths 0 0.5
rthreshold vths vth 25k
xdecouple vth 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* copy of the mirror steering
icharge vdd steer {icharge}
csteer steer 0 20f
xsteera steer cha capa 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsteerb steer chb capb 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge switches for the start-up with both capacitors high
vprecharge pre 0 0
vprelevel prelevel 0 0.7
xprea prelevel pre capa 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpreb prelevel pre capb 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ramp sources for the delay runs, disconnected otherwise
vrampa rampa 0 0
rrampa rampa capa 1e12
vholdb holdb 0 0
rholdb holdb capb 1e12

xtimer vdd 0 ib_cmpa ib_cmpb vth capa capb cha chb osc timer
xsync 0 osc 0 0 vddl vddl syncq sky130_fd_sc_hd__dfxtp_1
cosc osc 0 50f

.control
set num_threads=1
save v(capa) v(capb) v(cha) v(chb) v(osc) v(vth) i(vsupply) v(xtimer.r)
let vsup = @vsupply[dc]
let half = vsup / 2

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
    let supply = 1
    meas tran supply avg i(vsupply) from=$&fall1 to=$&fall2
    if supply < 0
      let idd_timer_ua = -supply * 1e6
      echo "idd_timer_ua = $&idd_timer_ua"
    end
  end
end
alter @vprecharge[pwl] = [ 0 0 1u 0 ]

* loop delay on a ramp at 4.5 and 0.5 mV/ns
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

* trip point against supply
alter vrampa dc = 0.5
alter vsupply dc = 1.62
dc vrampa 0.44 0.56 0.0001
let point = -1
meas dc point when v(xtimer.r)=0.81 rise=1
set triplow = "$&point"
alter vsupply dc = 1.98
dc vrampa 0.44 0.56 0.0001
let point = -1
meas dc point when v(xtimer.r)=0.99 rise=1
set triphigh = "$&point"
if $triplow > 0
  if $triphigh > 0
    let trip_shift_mv = abs($triphigh - $triplow) * 1000
    echo "trip_shift_mv = $&trip_shift_mv"
  end
end
alter vsupply dc = $&vsup
alter rrampa 1e12
alter rholdb 1e12

* start-up from all nodes at 0 V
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
