ota offset at both ends of the tail
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* range 0 at 1 kOhm carries the highest tail, range 3 at 10 MOhm the lowest
.param range=3 rfilm={range==0 ? 1k : 10meg} calhigh=0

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
xhold vdd 0 floor tail vset cal sensor testpin drain vhold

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
save v(sensor) v(vset)
op
let offset = 1000*(v(sensor) - v(vset))
echo "offset_mv = $&offset"
.endc

.end
