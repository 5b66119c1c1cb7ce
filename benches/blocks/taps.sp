taps block: tap voltages and ratios on each range
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vsupply vdd 0 {vdd}
vreference vsrc 0 {vref}
rsource vsrc vref 1k

* one-hot range select, 2 us per range
vsel0 sel0 0 pwl(0 0 2u 0 2.001u {vdd})
vsel1 sel1 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 4u 0 4.001u {vdd})
vsel2 sel2 0 pwl(0 {vdd} 4u {vdd} 4.001u 0 6u 0 6.001u {vdd})
vsel3 sel3 0 pwl(0 {vdd} 6u {vdd} 6.001u 0)
xinv0 sel0 0 0 vdd vdd rsel0 sky130_fd_sc_hd__inv_1
xinv1 sel1 0 0 vdd vdd rsel1 sky130_fd_sc_hd__inv_1
xinv2 sel2 0 0 vdd vdd rsel2 sky130_fd_sc_hd__inv_1
xinv3 sel3 0 0 vdd vdd rsel3 sky130_fd_sc_hd__inv_1

xtaps vref 0 rsel0 rsel1 rsel2 rsel3 vset vth taps

* ota input gate and both comparator gates
cset vset 0 20f
cth vth 0 50f

.control
set num_threads=1
save v(vset) v(vth) i(vreference)
tran 10n 8u

let failed = 0
let ratio_error = 0
let target = 0.1
let threshold = -1
meas tran threshold avg v(vth) from=1u to=2u
if threshold > 0
  let vth_mv = threshold * 1000
  echo "vth_mv = $&vth_mv"
else
  let failed = 1
end

let index = 0
while index < 4
  let start = 2u * index + 1u
  let stop = start + 1u
  let level = -1
  meas tran level avg v(vset) from=$&start to=$&stop
  if level > 0
    let level_mv = level * 1000
    echo "vset_mv_r$&index = $&level_mv"
    let error = abs(level_mv / vth_mv / target - 1) * 100
    if error > ratio_error
      let ratio_error = error
    end
  else
    let failed = 1
  end
  let target = target * 2
  let index = index + 1
end
if failed = 0
  echo "tap_ratio_err_pct = $&ratio_error"
end

let supply = 0
meas tran supply avg i(vreference) from=1u to=8u
if supply < 0
  let ivref_ua = -supply * 1e6
  echo "ivref_ua = $&ivref_ua"
end
.endc
.end
