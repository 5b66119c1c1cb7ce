bias block testbench

vramp vdd 0 pwl(0 0 10u {vdd})
vsupply vdd vdd_bias 0
xbias vdd_bias 0 floor cmpa cmpb bias

* consumer diodes
vfloor floor_d floor 0
xfloor floor_d floor_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vcmpa cmpa_d cmpa 0
xcmpa cmpa_d cmpa_d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcmpb cmpb_d cmpb 0
xcmpb cmpb_d cmpb_d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
save v(xbias.vr) i(vsupply) i(vfloor) i(vcmpa) i(vcmpb)
tran 10n 40u uic

meas tran core_final avg v(xbias.vr) from=35u to=40u
let core_high = 1.02*core_final
let core_low = 0.98*core_final
let t_high = 0
let t_low = 0
let t_seen = -1
meas tran t_seen when v(xbias.vr)=core_low cross=1
meas tran t_high when v(xbias.vr)=core_high cross=last
meas tran t_low when v(xbias.vr)=core_low cross=last
let floor_current = -1
let cmpa_current = -1
let cmpb_current = -1
let idd_current = -1
meas tran floor_current avg i(vfloor) from=35u to=40u
meas tran cmpa_current avg i(vcmpa) from=35u to=40u
meas tran cmpb_current avg i(vcmpb) from=35u to=40u
meas tran idd_current avg i(vsupply) from=35u to=40u
let settle_us = 1e6*t_high
if t_low > t_high
  let settle_us = 1e6*t_low
end
let floor_na = 1e9*floor_current
let cmpa_ua = 1e6*cmpa_current
let cmpb_ua = 1e6*cmpb_current
let idd_ua = 1e6*idd_current
if t_seen > 0
  echo "bias_settle_us = $&settle_us"
end
if floor_current > 0
  echo "ib_floor_na = $&floor_na"
end
if cmpa_current > 0
  echo "ib_cmpa_ua = $&cmpa_ua"
end
if cmpb_current > 0
  echo "ib_cmpb_ua = $&cmpb_ua"
end
if idd_current > 0
  echo "idd_bias_ua = $&idd_ua"
end
.endc

.end
