vhold block testbench
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param ramp=0 calhigh=0 vr=0.2 rfilm=110k dstep=0

* supply
vsupply vdd 0 pwl(0 {vdd*(1-ramp)} 10u {vdd}) ac 1

* bias for the floor
xbias vdd 0 floor cmpa cmpb bias
xcmpa cmpa cmpa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmpb cmpb cmpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* set voltage through the tap resistance
vreference vset_source 0 pwl(0 {vr*(1-ramp)} 10u {vr})
vstep vset_step vset_source pwl(0 0 1u 0 1.01u {dstep})
rtap vset_step vset 83k

* cal from a standard cell
vcal cal_in 0 pwl(0 0 10u {calhigh*vdd})
xcal cal_in 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2

* mirror stand-in, diode and half-size tail copy
xdiode drain drain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcopy tail drain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

xhold vdd 0 floor tail vset cal sensor testpin drain vhold

* pins
rsensor sensor 0 {rfilm}
csensor sensor 0 5p
rtest testpin 0 110k
ctest testpin 0 5p

.control
save v(sensor) v(testpin) v(vset) v(xhold.gate) v(tail)

* Results live in the const plot, which every later analysis can see, so they are
* declared here before the first analysis.
compose set_levels values 0.05 0.05 0.1 0.1 0.2 0.2 0.4 0.4
compose films values 830 12.5k 8.3k 125k 83k 1.25meg 830k 12.5meg
compose psrr_levels values 0.2 0.4
compose psrr_films values 110k 3meg
let worst = 0
let found = 0
let point = 0
let level = 0
let film = 0
let gate_low = 0
let gate_high = 0
let ceiling_low = 0
let psrr_worst = 1000
let target = 0

* pin error at the decade ends
while point < 8
  let level = set_levels[point]
  let film = films[point]
  alterparam vr = $&level
  alterparam rfilm = $&film
  reset
  op
  let error = 100*(v(sensor)/v(vset) - 1)
  if abs(error) > abs(worst)
    let worst = error
  end
  let found = found + 1
  if point = 0
    let gate_low = v(xhold.gate)
    let ceiling_low = v(tail) - v(xhold.gate)
  end
  if point = 7
    let gate_high = v(xhold.gate)
  end
  let point = point + 1
end
if found = 8
  echo "pin_error_pct = $&worst"
  echo "gate_v_range0 = $&gate_low"
  echo "gate_v_range3 = $&gate_high"
  echo "gate_ceiling_margin_v = $&ceiling_low"
end

* supply rejection at 110 kohm and 3 megohm
let point = 0
while point < 2
  let level = psrr_levels[point]
  let film = psrr_films[point]
  alterparam vr = $&level
  alterparam rfilm = $&film
  reset
  ac dec 10 10 1k
  let rejection = -20*log10(abs(v(sensor)))
  let rejection_low = rejection[0]
  if rejection_low < psrr_worst
    let psrr_worst = rejection_low
  end
  let point = point + 1
end
if psrr_worst < 1000
  echo "psrr_db = $&psrr_worst"
end

* settling after a 2 mV step at 110 kohm
alterparam vr = 0.2
alterparam rfilm = 110k
alterparam dstep = 2m
reset
tran 2n 6u
let settle_final = 0
meas tran settle_final avg v(sensor) from=5u to=6u
let outside = abs(v(sensor) - settle_final) gt 20u
let settle_time = vecmax(time*outside)
if settle_final > 0
  if settle_time < 5u
    let settle_us = 1e6*settle_time - 1
    echo "settle_us = $&settle_us"
  end
end

* start-up from a 10 us ramp, cal high then low
* The band is taken about the settled pin with cal high, because the pin sits a
* fixed fraction below vset until calibration removes it.
alterparam dstep = 0
alterparam ramp = 1
alterparam calhigh = 1
reset
tran 10n 40u uic
let start_final = 0
meas tran start_final avg v(testpin) from=35u to=40u
let target = start_final
let outside = abs(v(testpin) - start_final) gt 0.01*start_final
let start_time = vecmax(time*outside)
if start_final > 0.15
  if start_time < 35u
    let startup_us = 1e6*start_time
    echo "startup_us = $&startup_us"
  end
end

* with cal low the same 110 kohm sits on the sensor pin
alterparam calhigh = 0
reset
tran 20n 200u uic
let outside = abs(v(sensor) - target) gt 0.01*target
let start_time = vecmax(time*outside)
if target > 0.15
  if start_time < 199u
    let startup_cal_low_us = 1e6*start_time
    echo "startup_cal_low_us = $&startup_cal_low_us"
  end
end
.endc

.end
