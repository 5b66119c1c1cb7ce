mirror block bench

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

* range 3 with a copy of the timer steering
xdyn vdd 0 ddrain dtail 0 0 0 dsel 0 0 0 0 dtrim swapa swapb dcapa dcapb mirror
idfilm ddrain 0 dc 400n
vdtail dtail 0 0.9
vdsel dsel_in 0 {vdd}
vdtrim dtrim_in 0 {vdd}
xbdsel dsel_in 0 0 vdd vdd dsel sky130_fd_sc_hd__buf_2
xbdtrim dtrim_in 0 0 vdd vdd dtrim sky130_fd_sc_hd__buf_2
xtanka dcapa 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xtankb dcapb 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xmresa dcapa swapb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmresb dcapb swapa 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmholda dcapa hold 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmholdb dcapb hold 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ideal comparators and latch
* the swap follows the 0.5 V crossing as in the oscillator, because a fixed-period drive
* lets the steering node's own charge ring in over many periods
* both phases come from one latch output, so the latch cannot ring when both inputs fall
vhold hold_in 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
xbhold hold_in 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
aadc [dcapa dcapb hold_in] [fulla fullb holdd] comparator
anorset [fullb holdd state] stateb nor2
anorreset [fulla stateb] state nor1
adelay state stated buffer
aand [state stated] phasea and2
anor [state stated] phaseb nor1
adac [phasea phaseb] [swapa_in swapb_in] driver
xbcha swapa_in 0 0 vdd vdd swapa sky130_fd_sc_hd__buf_2
xbchb swapb_in 0 0 vdd vdd swapb sky130_fd_sc_hd__buf_2
.model comparator adc_bridge(in_low=0.4999 in_high=0.5 rise_delay=10p fall_delay=10p)
.model nor1 d_nor(rise_delay=100p fall_delay=100p)
.model nor2 d_nor(rise_delay=150p fall_delay=150p)
.model and2 d_and(rise_delay=100p fall_delay=100p)
.model buffer d_buffer(rise_delay=1n fall_delay=1n)
.model driver dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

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
* vcas settling on range 3
* reset before each run, because the latch keeps its digital state from the last one
* a half-period's charge is c times the tank peak, because the steering node ends every
* window at the same 0.5 V, so the output current is the peak over the window length
compose film_tran values 400n 40n
compose stop_tran values 4.2u 42u
compose step_tran values 0.2n 2n
foreach point 0 1
  setplot const
  let value = film_tran[$point]
  set film = $&value
  let value = stop_tran[$point]
  set stop = $&value
  let value = step_tran[$point]
  set step = $&value
  destroy all
  reset
  alter idfilm dc = $film
  tran 0.1n $stop 0 $step
  let crossing = vector(32) * 0
  let current = vector(31) * 0
  let level = vector(31) * 0
  let valid = 1
  let middle = v(vdd)[0] / 2
  meas tran cross_a when v(dcapa)=0.5 rise=1
  let crossing[0] = cross_a
  foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    let swap_a = -1
    let swap_b = -1
    let cross_a = -1
    let cross_b = -1
    meas tran swap_b when v(swapb)=$&middle rise=$j
    meas tran cross_b when v(dcapb)=0.5 rise=1 td=$&swap_b
    meas tran swap_a when v(swapa)=$&middle rise=$j
    meas tran cross_a when v(dcapa)=0.5 rise=1 td=$&swap_a
    if swap_b < 0 | cross_b < 0 | swap_a < 0 | cross_a < 0
      let valid = 0
    end
    let crossing[2 * $j - 1] = cross_b
    if $j < 16
      let crossing[2 * $j] = cross_a
    end
  end
  if valid > 0
    let k = 0
    while k < 31
      set k = $&k
      let from = crossing[$k]
      let to = crossing[$k + 1]
      let peak = -1
      let parity = $k - 2 * floor($k / 2)
      if parity = 0
        meas tran peak max v(dcapa) from=$&from to=$&to
      else
        meas tran peak max v(dcapb) from=$&from to=$&to
      end
      meas tran sample find v(xdyn.vcas) at=$&from
      let current[$k] = peak / (to - from)
      let level[$k] = sample
      let k = $k + 1
    end
    let final = mean(current[27,30])
    let drift = 100 * abs(current / final - 1)
    let early = vecmax(drift[0,3])
    let late = vecmax(drift[6,30])
    let deviation = 1000 * abs(level - level[30])
    let step = vecmax(deviation)
    let settle = 50n
    let k = 0
    while k < 30
      set k = $&k
      if deviation[$k] > 0.2
        let settle = crossing[$k + 1]
      end
      let k = $k + 1
    end
    let settle = 1e6 * (settle - 50n)
    if $point = 0
      set name = hi
    else
      set name = lo
    end
    echo "vcas_step_mv_$name = $&step"
    echo "vcas_settle_us_$name = $&settle"
    echo "iout_drift_pct_$name = $&early"
    echo "iout_late_pct_$name = $&late"
  end
end
.endc

.end
