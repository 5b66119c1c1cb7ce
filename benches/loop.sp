sensor voltage loop stability
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param range=2 rfilm=110k calhigh=0

vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 1k

* range and cal controls
vsel0 sel0_in 0 {range==0 ? vdd : 0}
vsel1 sel1_in 0 {range==1 ? vdd : 0}
vsel2 sel2_in 0 {range==2 ? vdd : 0}
vsel3 sel3_in 0 {range==3 ? vdd : 0}
vcal cal_in 0 {calhigh*vdd}
xsel0 sel0_in 0 0 vdd vdd rsel0 sky130_fd_sc_hd__buf_2
xsel1 sel1_in 0 0 vdd vdd rsel1 sky130_fd_sc_hd__buf_2
xsel2 sel2_in 0 0 vdd vdd rsel2 sky130_fd_sc_hd__buf_2
xsel3 sel3_in 0 0 vdd vdd rsel3 sky130_fd_sc_hd__buf_2
xcal cal_in 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2

* blocks
xbias vdd 0 floor cmpa cmpb bias
xcmpa cmpa cmpa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmpb cmpb cmpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtaps vref 0 rsel0 rsel1 rsel2 rsel3 vset vth taps
vinject vset_hold vset dc 0 ac 1
xhold vdd 0 floor tail vset_hold cal sensor testpin drain vhold

* mirror at trim code 16, steering held on capa at mid-ramp
vtrim_high trim_high_in 0 {vdd}
vtrim_low trim_low_in 0 0
xtrim_high trim_high_in 0 0 vdd vdd trim_high sky130_fd_sc_hd__buf_2
xtrim_low trim_low_in 0 0 vdd vdd trim_low sky130_fd_sc_hd__buf_2
xmirror vdd 0 drain tail rsel0 rsel1 rsel2 rsel3 trim_low trim_low trim_low trim_low trim_high trim_high trim_low capa capb mirror
vcapa capa 0 0.25
vcapb capb 0 0

* the top cell's wire loads on the film loop's nets
cw_drain drain 0 15f
cw_tail tail 0 15f
cw_vset vset 0 20f

* pins
rsensor sensor 0 {rfilm}
csensor sensor 0 5p
rtest testpin 0 110k
ctest testpin 0 5p

.control
save v(sensor) v(testpin) v(vset_hold) v(vset)

compose ranges values 0 0 0 0 1 1 1 1 2 2 2 2 3 3 3 3 2
compose films values 830 1k 10k 12.5k 8.3k 10k 100k 125k 83k 100k 1meg 1.25meg 830k 1meg 10meg 12.5meg 110k
compose cals values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1
let point = 0
let found = 0
let worst = 1000
let worst_unity = 0
let worst_vset = -1000
let level = 0
let film = 0
let cal_level = 0

foreach label r0_083 r0_1 r0_10 r0_125 r1_083 r1_1 r1_10 r1_125 r2_083 r2_1 r2_10 r2_125 r3_083 r3_1 r3_10 r3_125 cal_110k
  let level = ranges[point]
  let film = films[point]
  let cal_level = cals[point]
  alterparam range = $&level
  alterparam rfilm = $&film
  alterparam calhigh = $&cal_level
  reset
  ac dec 40 100 200meg

  * The loop is a unity-gain follower, so T = H/(1 - H) with H from vset to the pin.
  if cal_level > 0
    let closed = v(testpin)/v(vset_hold)
  else
    let closed = v(sensor)/v(vset_hold)
  end
  let open = closed/(1 - closed)
  let open_magnitude = abs(open)
  let open_phase = 180/pi*cph(open)
  let unity = -1
  let phase = 0
  meas ac unity when open_magnitude=1 fall=1
  if unity > 0
    meas ac phase find open_phase at=unity
    let margin = 180 + phase

    * The tail couples into vset through the input pair's gate, and that path closes a second
    * loop through the break, around the string's impedance. Its return ratio with the film
    * loop closed is -v(vset)/v(vset_hold). Where it reaches unity its margin counts as well.
    let second = -v(vset)/v(vset_hold)
    let second_magnitude = abs(second)
    let second_phase = 180/pi*cph(second)
    let second_db = 20*log10(vecmax(second_magnitude))
    echo "vset_loop_db_$label = $&second_db"
    if second_db > worst_vset
      let worst_vset = second_db
    end
    if second_db > 0
      let margin = -1000
      let second_unity = -1
      meas ac second_unity when second_magnitude=1 cross=1
      if second_unity > 0
        meas ac second_at find second_phase at=second_unity
        let second_margin = 180 - abs(second_at - 360*floor((second_at + 180)/360))
        echo "pm_vset_$label = $&second_margin"
        let margin = min(180 + phase, second_margin)
      end
    end
    echo "pm_$label = $&margin"
    if margin > -1000
      let found = found + 1
    end
    if margin < worst
      let worst = margin
      let worst_unity = unity
    end
  end

  let point = point + 1
end

if found = 17
  let unity_mhz = worst_unity/1e6
  echo "phase_margin_deg = $&worst"
  echo "unity_mhz = $&unity_mhz"
  echo "vset_loop_db = $&worst_vset"
end
.endc

.end
