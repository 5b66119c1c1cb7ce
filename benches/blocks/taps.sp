taps block: tap voltages and ratios on each range
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vsupply vdd 0 {vdd}
vreference vsrc 0 {vref}
rsource vsrc vref 1k

* one-hot range select through inverters, so a low input selects
vsel0 sel0 0 {vdd}
vsel1 sel1 0 {vdd}
vsel2 sel2 0 {vdd}
vsel3 sel3 0 {vdd}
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
op
let high = v(vdd)
set vhi = $&high
setplot const
compose levels values 0 0 0 0
let threshold = 0
let supply = 0

* the tap ratio is a dc quantity, so each range is an operating point
foreach range 0 1 2 3
  alter vsel$range dc = 0
  destroy all
  op
  let value = v(vset)
  let const.levels[$range] = $&value
  let value = v(vth)
  let const.threshold = $&value
  let value = -i(vreference)
  let const.supply = $&value
  alter vsel$range dc = $vhi
end

setplot const
if threshold > 0 & vecmin(levels) > 0
  let vth_mv = threshold * 1000
  echo "vth_mv = $&vth_mv"
  let targets = vector(4)
  let targets = 0.1 * 2^targets
  let errors = 100 * abs(levels / threshold / targets - 1)
  let index = 0
  while index < 4
    let level_mv = levels[index] * 1000
    echo "vset_mv_r$&index = $&level_mv"
    let index = index + 1
  end
  let worst = vecmax(errors)
  echo "tap_ratio_err_pct = $&worst"
end
if supply > 0
  let ivref_ua = supply * 1e6
  echo "ivref_ua = $&ivref_ua"
end
.endc
.end
