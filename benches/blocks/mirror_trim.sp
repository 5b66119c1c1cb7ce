mirror trim sweep on range 2
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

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
vrsel2 rsel2_in 0 {vdd}
vrsel3 rsel3_in 0 0
vtrim0 trim0_in 0 0
vtrim1 trim1_in 0 0
vtrim2 trim2_in 0 0
vtrim3 trim3_in 0 0
vtrim4 trim4_in 0 0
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
let out_trim = vector(32) * 0

* every code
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
if vecmin(out_trim) > 0
  let low = out_trim[0] / out_trim[16]
  let high = out_trim[31] / out_trim[16]
  let steps = 100 * (out_trim[1,31] / out_trim[0,30] - 1)
  let step = vecmax(abs(steps))
  let least = vecmin(steps)
  let span = 100 * (out_trim[31] - out_trim[0]) / (out_trim[31] + out_trim[0])
  let centre = (out_trim[31] + out_trim[0]) / 2 / 5u
  echo "trim_lo = $&low"
  echo "trim_hi = $&high"
  echo "trim_centre = $&centre"
  echo "trim_step_max_pct = $&step"
  echo "trim_step_min_pct = $&least"
  echo "trim_span_pct = $&span"
  let k = 1
  while k < 32
    let value = steps[k - 1]
    set code = $&k
    echo "trim_step_pct_$code = $&value"
    let k = k + 1
  end
end
.endc
.end
