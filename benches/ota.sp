ota offset at the lowest tail
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param range=3 rfilm=10meg calhigh=0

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

* The mirror cell is still a stub, so a kit-device stand-in gives the diode and its
* half-size tail copy. It must be replaced by the mirror cell once that holds a circuit.
xdiode drain drain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcopy tail drain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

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
