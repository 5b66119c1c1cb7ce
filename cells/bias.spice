.subckt bias vdd vss ib_floor ib_cmpa ib_cmpb

* beta multiplier core
* gm/id 17, moderate inversion at 1 uA, long l for output resistance
xm1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
* gm/id 23, eight times m1 sets delta vgs near 80 mV
xm2 vp vn vr vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 84 um of high poly, about 84 kohm, sets the 1 uA core
xr1 vr vss vss sky130_fd_pr__res_high_po w=0.35 l=84
* gm/id 9, lvt keeps vsg near 0.65 V so the core runs from 1.62 V
xm3 vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gm/id 9, same as xm3
xm4 vn vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode gate
* gm/id 9, copy of the core current
xm5 vc vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gm/id 18, same density as the output cascodes
xm6 vc vc vx vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* The cascode gate sits one vgs plus 0.2 V up, taken from a resistor of the same
* poly as xr1, so the sinks keep 0.2 V across their mirror devices on every corner.
xr2 vx vss vss sky130_fd_pr__res_high_po w=0.35 l=200

* start-up
* gm/id 5, strong inversion, long l limits the pull-up to about 0.35 uA
* Two l=10 devices in series stand for one l=20, whose model bin gives a negative
* pclm at ss and 0 C, where ngspice's model check stops.
xs1a su vss s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1b s1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
* gm/id 17, copies the core and clamps su low once the core runs
xs2 su vn vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
* gm/id 5 when on, pulls vp down while the core is off
xs3 vp su vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* floor sink 100 nA
* gm/id 17, w of 0.66 rather than 0.5 makes up for the narrow-channel loss
xf1 nf vn vss vss sky130_fd_pr__nfet_01v8 w=0.66 l=4 ad=0.19 as=0.19 pd=1.9 ps=1.9
* gm/id 18, cascode at the density of xm6
xf2 ib_floor vc nf vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* comparator sinks 2 uA
* gm/id 17, twice xm1
xa1 na vn vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* gm/id 18, cascode at the density of xm6
xa2 ib_cmpa vc na vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* gm/id 17, twice xm1
xb1 nb vn vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* gm/id 18, cascode at the density of xm6
xb2 ib_cmpb vc nb vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* wire loads, 0.1 fF/um
cw_vn vn vss 6f $ 60 um gate line across the core, start-up and sinks
cw_vp vp vss 4f $ 40 um across the pmos mirror
cw_vc vc vss 6f $ 60 um cascode gate line to the three sinks
cw_su su vss 2f $ 20 um

.ends bias
