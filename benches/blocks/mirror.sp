mirror block bench

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vsup vdd 0 {vdd}
xdut vdd 0 drain tail rsel0 rsel1 rsel2 rsel3 trim0 trim1 trim2 trim3 trim4 cha chb capa capb mirror

* film current and loads
ifilm drain 0 dc 2u
vtail tail 0 0.9
vcapa capa 0 0.25
vcapb capb 0 0

* controls through standard cells
vrsel0 rsel0_in 0 0
vrsel1 rsel1_in 0 0
vrsel2 rsel2_in 0 0
vrsel3 rsel3_in 0 0
vtrim0 trim0_in 0 0
vtrim1 trim1_in 0 0
vtrim2 trim2_in 0 0
vtrim3 trim3_in 0 0
vtrim4 trim4_in 0 {vdd}
vcha cha_in 0 {vdd}
vchb chb_in 0 0
xbr0 rsel0_in 0 0 vdd vdd rsel0 sky130_fd_sc_hd__buf_2
xbr1 rsel1_in 0 0 vdd vdd rsel1 sky130_fd_sc_hd__buf_2
xbr2 rsel2_in 0 0 vdd vdd rsel2 sky130_fd_sc_hd__buf_2
xbr3 rsel3_in 0 0 vdd vdd rsel3 sky130_fd_sc_hd__buf_2
xbt0 trim0_in 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbt1 trim1_in 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbt2 trim2_in 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbt3 trim3_in 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbt4 trim4_in 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
xbca cha_in 0 0 vdd vdd cha sky130_fd_sc_hd__buf_2
xbcb chb_in 0 0 vdd vdd chb sky130_fd_sc_hd__buf_2

.control
set num_threads=1
op
let supply = v(vdd)
set vhi = $&supply
setplot const
compose units values 0.1 0.5 2.5 12.5
compose film_hi values 50u 10u 2u 400n
compose film_lo values 5u 1u 0.2u 40n
let out_hi = vector(4) * 0
let out_lo = vector(4) * 0
let out_trim = vector(32) * 0
let probe = vector(8) * 0

* each range at both decade ends
foreach r 0 1 2 3
  alter vrsel$r dc = $vhi
  let current = const.film_hi[$r]
  set current = $&current
  alter ifilm dc = $current
  destroy all
  op
  let output = i(vcapa)
  let const.out_hi[$r] = $&output
  let current = const.film_lo[$r]
  set current = $&current
  alter ifilm dc = $current
  destroy all
  op
  let output = i(vcapa)
  let const.out_lo[$r] = $&output
  alter vrsel$r dc = 0
end

* output impedance at the current extremes
alter vrsel0 dc = $vhi
alter ifilm dc = 50u
alter vcapa dc = 0
destroy all
op
let output = i(vcapa)
let const.probe[0] = $&output
alter vcapa dc = 0.55
destroy all
op
let output = i(vcapa)
let const.probe[1] = $&output
alter vrsel0 dc = 0
alter vrsel3 dc = $vhi
alter ifilm dc = 40n
alter vcapa dc = 0
destroy all
op
let output = i(vcapa)
let const.probe[2] = $&output
alter vcapa dc = 0.55
destroy all
op
let output = i(vcapa)
let const.probe[3] = $&output
alter vcapa dc = 0.25
alter vrsel3 dc = 0

* leakage of the unselected outputs
alter ifilm dc = 5u
destroy all
op
let output = i(vcapa)
let const.probe[4] = $&output

* tail copy at the calibration point
alter ifilm dc = 2u
destroy all
op
let output = i(vtail)
let const.probe[5] = $&output

* diode voltage at the top of range 0
alter vrsel0 dc = $vhi
alter ifilm dc = 60u
destroy all
op
let output = v(drain)
let const.probe[6] = $&output
alter vrsel0 dc = 0

* trim sweep on range 2
alter vrsel2 dc = $vhi
alter ifilm dc = 2u
let code = 0
while code < 32
  set code = $&code
  let bits = $code
  foreach bit 4 3 2 1 0
    let weight = 2^$bit
    let high = floor(bits / weight)
    let bits = bits - high * weight
    let level = high * $vhi
    alter vtrim$bit dc = $&level
  end
  destroy all
  op
  let output = i(vcapa)
  let const.out_trim[$code] = $&output
  let code = $code + 1
end

setplot const
if vecmin(out_hi) > 0 & vecmin(out_lo) > 0
  let factor = out_hi[2] / film_hi[2] / 2.5
  let error_hi = 100 * (out_hi / film_hi / (units * factor) - 1)
  let error_lo = 100 * (out_lo / film_lo / (units * factor) - 1)
  let value = error_lo[0]
  echo "ratio_err_pct_r0_lo = $&value"
  let value = error_hi[0]
  echo "ratio_err_pct_r0_hi = $&value"
  let value = error_lo[1]
  echo "ratio_err_pct_r1_lo = $&value"
  let value = error_hi[1]
  echo "ratio_err_pct_r1_hi = $&value"
  let value = error_lo[2]
  echo "ratio_err_pct_r2_lo = $&value"
  let value = error_hi[2]
  echo "ratio_err_pct_r2_hi = $&value"
  let value = error_lo[3]
  echo "ratio_err_pct_r3_lo = $&value"
  let value = error_hi[3]
  echo "ratio_err_pct_r3_hi = $&value"
  let worst = vecmax(abs(error_hi))
  if vecmax(abs(error_lo)) > worst
    let worst = vecmax(abs(error_lo))
  end
  echo "ratio_err_pct = $&worst"
  let span = 100 * (out_lo[2] / film_lo[2] / (out_hi[2] / film_hi[2]) - 1)
  echo "ratio_span_pct = $&span"
end
if probe[0] > 0 & probe[2] > 0
  let change0 = 100 * (probe[1] / probe[0] - 1)
  let change3 = 100 * (probe[3] / probe[2] - 1)
  echo "rout_err_pct_r0 = $&change0"
  echo "rout_err_pct_r3 = $&change3"
  let worst = abs(change0)
  if abs(change3) > worst
    let worst = abs(change3)
  end
  echo "rout_err_pct = $&worst"
end
if out_lo[0] > 0
  let leak = 100 * probe[4] / out_lo[0]
  echo "leak_pct = $&leak"
end
if probe[5] > 0
  let ratio = probe[5] / 2u
  echo "tail_ratio = $&ratio"
end
if probe[6] > 0
  let drop = probe[6]
  echo "vdiode_v = $&drop"
end
if vecmin(out_trim) > 0
  let low = out_trim[0] / out_trim[16]
  let high = out_trim[31] / out_trim[16]
  let steps = 100 * abs(out_trim[1,31] / out_trim[0,30] - 1)
  let step = vecmax(steps)
  echo "trim_lo = $&low"
  echo "trim_hi = $&high"
  echo "trim_step_max_pct = $&step"
end
.endc

.end
