.subckt vhold vdd vss ib_floor tail vset cal sensor testpin drain

* cal inverter
* minimum size, static and driving only four switch gates
xinvp calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* half the pmos width for about equal edges
xinvn calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* input pair
* The pair sits in its own well tied to tail. Standard-vt pfets keep vsg near 1 V,
* so the pass gate stays under the ceiling at 60 uA while the pair stays in weak inversion.
* gm/id 16 at 15 uA (range 0), 28 at 10 nA (range 3), 480 um2 for offset
xin1 load vset tail tail sky130_fd_pr__pfet_01v8 w=240 l=2 ad=69.6 as=69.6 pd=480.58 ps=480.58
* gm/id 16, matched to xin1
xin2 gate sense tail tail sky130_fd_pr__pfet_01v8 w=240 l=2 ad=69.6 as=69.6 pd=480.58 ps=480.58

* load at pass density
* gm/id 22 at 15 uA, 31 at 10 nA, a quarter of xpass at a quarter of its current
xld1 load load vss vss sky130_fd_pr__nfet_01v8_lvt w=120 l=2 ad=34.8 as=34.8 pd=240.58 ps=240.58
* gm/id 22, matched to xld1
xld2 gate load vss vss sky130_fd_pr__nfet_01v8_lvt w=120 l=2 ad=34.8 as=34.8 pd=240.58 ps=240.58

* pass device
* gm/id 22 at 60 uA, wide so vgs stays near 0.5 V at range 0
xpass drain gate source vss sky130_fd_pr__nfet_01v8_lvt w=480 l=2 ad=139.2 as=139.2 pd=960.58 ps=960.58
* about 1.35 pF, sets the margin at 12.5 megohm on range 3
xcomp gate vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* pin select
* about 200 ohm on, drop is outside the loop because sense is separate
xforce_sensor source calb sensor vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* same as xforce_sensor
xforce_test source cal testpin vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* carries no current, small for low leakage
xsense_sensor sensor calb sense vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same as xsense_sensor
xsense_test testpin cal sense vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* floor and start-up tail
* gm/id 25, diode for the 100 nA floor sink, lvt leaves the sink 1 V of headroom
xfloor_diode ib_floor ib_floor vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gm/id 25, w/l a fiftieth of the diode for about 2 nA
xfloor tail ib_floor vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* gm/id 20, fifteen times the diode's w/l for about 1.5 uA
* short, because its gate area loads the 100 nA floor node during the supply ramp
xkick kick ib_floor vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.5 ad=2.18 as=2.18 pd=15.58 ps=15.58
* switch, on while cal is high
* lvt, because a standard device with its source near vdd - 0.2 V stays off at ss_cold
* until the ramp is nearly over. Two long devices in series keep its leakage at ff_hot
* out of the tail, where tens of nA would raise the OTA's gm at 10 megohm.
xkick_switch1 between calb kick vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkick_switch2 tail calb between vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
* 60 um from the inverter to the four switch gates
cw_calb calb vss 6f
* 100 um across the pair's drains and both load gates
cw_load load vss 10f
* 150 um from the pair and load drains to the pass gate and the mim
cw_gate gate vss 15f
* 50 um from the pass source to both force switches
cw_source source vss 5f
* 80 um of kelvin line from both sense switches to the pair
cw_sense sense vss 8f
* 20 um each around the start-up switch
cw_kick kick vss 2f
cw_between between vss 2f

.ends vhold
