.subckt mirror vdd vss drain tail rsel0 rsel1 rsel2 rsel3 trim0 trim1 trim2 trim3 trim4 cha chb capa capb

* a unit is one 20/0.5 finger of pfet_01v8, gm/id 16 at 6 uA a unit and 24 at 4 nA
* units are pfet_01v8, not lvt, because an lvt unit at 4 nA and ff_hot has under 0.1 V of vsg,
* too little for the diode cascode

* diode fixed part, 6.69 units plus the two half units of the pairs below, 7.69 in all
* trim 2.17, 1.09, 0.54, 0.27 and 0.136 units: 0.84 to 1.30 of nominal, about 21.5% each side of the centre
xmdiode0 dtop drain vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=5 ad=29 as=29 pd=200.58 ps=200.58 $ five full units
xmdiode1 dtop drain vdd vdd sky130_fd_pr__pfet_01v8 w=33.8 l=0.5 nf=2 ad=9.802 as=9.802 pd=68.18 ps=68.18 $ 1.69 units on two fingers

* diode trim, binary
* the two smallest bits swap a wider device for a half unit, because a lone 2.6 or 5 um finger
* carries 30 to 150% more than its share at low current
xmtrim0 dtop gtrim0 vdd vdd sky130_fd_pr__pfet_01v8 w=12.85 l=0.5 ad=3.727 as=3.727 pd=26.28 ps=26.28 $ 0.64 unit against 0.5, set on the bench for 0.136 net
xmtrimalt0 dtop galt0 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmtrim1 dtop gtrim1 vdd vdd sky130_fd_pr__pfet_01v8 w=15.62 l=0.5 ad=4.530 as=4.530 pd=31.82 ps=31.82 $ 0.78 unit against 0.5 for 0.27 net
xmtrimalt1 dtop galt1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmtrim2 dtop gtrim2 vdd vdd sky130_fd_pr__pfet_01v8 w=10.2 l=0.5 ad=2.958 as=2.958 pd=20.98 ps=20.98 $ 0.54 unit, narrowed for its narrow-width gain
xmtrim3 dtop gtrim3 vdd vdd sky130_fd_pr__pfet_01v8 w=21.55 l=0.5 ad=6.25 as=6.25 pd=43.68 ps=43.68 $ 1.09 units, 0.25 um under count to even its step against the bits below
xmtrim4 dtop gtrim4 vdd vdd sky130_fd_pr__pfet_01v8 w=43.05 l=0.5 nf=2 ad=12.485 as=12.485 pd=86.68 ps=86.68 $ 2.17 units, trimmed like bit 3

* diode cascode, 10 units
* cascode fingers are 2.5/0.5, an eighth of a unit at equal current, because vcas must settle
* within a period of the oscillator and their gate and overlap capacitance hang on it
xmdiodecas drain vcas dtop vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=10 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ gm/id 21 at 4 nA a finger to 9.5 at 6 uA, same density as the output cascodes

* cascode bias
* the copy has no cascode of its own so that it pulls vcas down while the diode is still off,
* else the mirror can rest with every cascode off
xmcopy nbias drain vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=3 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ three units, 0.3 of the film current sets the pole of vcas
xmnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gm/id 25 to 9 over the film range, 1:1
xmnsink vcas nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmcasdiode vcas vcas vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gm/id 18 to 3, leaves 0.14 to 0.45 V across every mirror device

* tail copy, 5 units
xmtail ttop drain vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=5 ad=29 as=29 pd=200.58 ps=200.58 $ units, gm/id 16 to 24
xmtailcas tail vcas ttop vdd sky130_fd_pr__pfet_01v8 w=12.5 l=0.5 nf=5 ad=3.625 as=3.625 pd=25.58 ps=25.58

* range 0 output, 1 unit
xmout0 otop0 gout0 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ units, gm/id 16 to 24
xmcas0 steer gcas0 otop0 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58

* range 1 output, 5 units
xmout1_0 otop1 gout1 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=5 ad=29 as=29 pd=200.58 ps=200.58
xmcas1 steer gcas1 otop1 vdd sky130_fd_pr__pfet_01v8 w=12.5 l=0.5 nf=5 ad=3.625 as=3.625 pd=25.58 ps=25.58

* range 2 output, 25 units
* a kit device stops at 100 um, so wide outputs repeat a five-finger instance
xmout2_0 otop2 gout2 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=5 ad=29 as=29 pd=200.58 ps=200.58
xmout2_1 otop2 gout2 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=5 ad=29 as=29 pd=200.58 ps=200.58
xmout2_2 otop2 gout2 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=5 ad=29 as=29 pd=200.58 ps=200.58
xmout2_3 otop2 gout2 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=5 ad=29 as=29 pd=200.58 ps=200.58
xmout2_4 otop2 gout2 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=5 ad=29 as=29 pd=200.58 ps=200.58
xmcas2 steer gcas2 otop2 vdd sky130_fd_pr__pfet_01v8 w=62.5 l=0.5 nf=25 ad=18.125 as=18.125 pd=125.58 ps=125.58

* range 3 output, 125 units
xmout3_0 otop3 gout3 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=5 ad=29 as=29 pd=200.58 ps=200.58
xmout3_1 otop3 gout3 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=5 ad=29 as=29 pd=200.58 ps=200.58
xmout3_2 otop3 gout3 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=5 ad=29 as=29 pd=200.58 ps=200.58
xmout3_3 otop3 gout3 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=5 ad=29 as=29 pd=200.58 ps=200.58
xmout3_4 otop3 gout3 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=5 ad=29 as=29 pd=200.58 ps=200.58
xmout3_5 otop3 gout3 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=5 ad=29 as=29 pd=200.58 ps=200.58
xmout3_6 otop3 gout3 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=5 ad=29 as=29 pd=200.58 ps=200.58
xmout3_7 otop3 gout3 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=5 ad=29 as=29 pd=200.58 ps=200.58
xmout3_8 otop3 gout3 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=5 ad=29 as=29 pd=200.58 ps=200.58
xmout3_9 otop3 gout3 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=5 ad=29 as=29 pd=200.58 ps=200.58
xmout3_10 otop3 gout3 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=5 ad=29 as=29 pd=200.58 ps=200.58
xmout3_11 otop3 gout3 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=5 ad=29 as=29 pd=200.58 ps=200.58
xmout3_12 otop3 gout3 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=5 ad=29 as=29 pd=200.58 ps=200.58
xmout3_13 otop3 gout3 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=5 ad=29 as=29 pd=200.58 ps=200.58
xmout3_14 otop3 gout3 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=5 ad=29 as=29 pd=200.58 ps=200.58
xmout3_15 otop3 gout3 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=5 ad=29 as=29 pd=200.58 ps=200.58
xmout3_16 otop3 gout3 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=5 ad=29 as=29 pd=200.58 ps=200.58
xmout3_17 otop3 gout3 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=5 ad=29 as=29 pd=200.58 ps=200.58
xmout3_18 otop3 gout3 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=5 ad=29 as=29 pd=200.58 ps=200.58
xmout3_19 otop3 gout3 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=5 ad=29 as=29 pd=200.58 ps=200.58
xmout3_20 otop3 gout3 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=5 ad=29 as=29 pd=200.58 ps=200.58
xmout3_21 otop3 gout3 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=5 ad=29 as=29 pd=200.58 ps=200.58
xmout3_22 otop3 gout3 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=5 ad=29 as=29 pd=200.58 ps=200.58
xmout3_23 otop3 gout3 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=5 ad=29 as=29 pd=200.58 ps=200.58
xmout3_24 otop3 gout3 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=5 ad=29 as=29 pd=200.58 ps=200.58
xmcas3_0 steer gcas3 otop3 vdd sky130_fd_pr__pfet_01v8 w=62.5 l=0.5 nf=25 ad=18.125 as=18.125 pd=125.58 ps=125.58
xmcas3_1 steer gcas3 otop3 vdd sky130_fd_pr__pfet_01v8 w=62.5 l=0.5 nf=25 ad=18.125 as=18.125 pd=125.58 ps=125.58
xmcas3_2 steer gcas3 otop3 vdd sky130_fd_pr__pfet_01v8 w=62.5 l=0.5 nf=25 ad=18.125 as=18.125 pd=125.58 ps=125.58
xmcas3_3 steer gcas3 otop3 vdd sky130_fd_pr__pfet_01v8 w=62.5 l=0.5 nf=25 ad=18.125 as=18.125 pd=125.58 ps=125.58
xmcas3_4 steer gcas3 otop3 vdd sky130_fd_pr__pfet_01v8 w=62.5 l=0.5 nf=25 ad=18.125 as=18.125 pd=125.58 ps=125.58

* range select
* gate switches are 2 um long because minimum-length ones leak 0.5 nA each into the diode at ff_hot,
* which is over 1% of 40 nA
xminvp0 rselb0 rsel0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static inverter, minimum
xminvn0 rselb0 rsel0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmgpassn0 drain rsel0 gout0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate switches carry no dc
xmgpassp0 drain rselb0 gout0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmgoff0 gout0 rsel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcpassn0 vcas rsel0 gcas0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcpassp0 vcas rselb0 gcas0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcoff0 gcas0 rsel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

xminvp1 rselb1 rsel1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xminvn1 rselb1 rsel1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmgpassn1 drain rsel1 gout1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmgpassp1 drain rselb1 gout1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmgoff1 gout1 rsel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcpassn1 vcas rsel1 gcas1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcpassp1 vcas rselb1 gcas1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcoff1 gcas1 rsel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

xminvp2 rselb2 rsel2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xminvn2 rselb2 rsel2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmgpassn2 drain rsel2 gout2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmgpassp2 drain rselb2 gout2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmgoff2 gout2 rsel2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcpassn2 vcas rsel2 gcas2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcpassp2 vcas rselb2 gcas2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcoff2 gcas2 rsel2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

xminvp3 rselb3 rsel3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xminvn3 rselb3 rsel3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmgpassn3 drain rsel3 gout3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmgpassp3 drain rselb3 gout3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmgoff3 gout3 rsel3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcpassn3 vcas rsel3 gcas3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcpassp3 vcas rselb3 gcas3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcoff3 gcas3 rsel3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* trim select
xmtinvp0 trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static inverter, minimum
xmtinvn0 trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtpassn0 drain trimb0 gtrim0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtpassp0 drain trim0 gtrim0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtoff0 gtrim0 trimb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

xmtinvp1 trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtinvn1 trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtpassn1 drain trimb1 gtrim1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtpassp1 drain trim1 gtrim1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtoff1 gtrim1 trimb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

xmtinvp2 trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtinvn2 trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtpassn2 drain trimb2 gtrim2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtpassp2 drain trim2 gtrim2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtoff2 gtrim2 trimb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

xmtinvp3 trimb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtinvn3 trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtpassn3 drain trimb3 gtrim3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtpassp3 drain trim3 gtrim3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtoff3 gtrim3 trimb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

xmtinvp4 trimb4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtinvn4 trimb4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtpassn4 drain trimb4 gtrim4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtpassp4 drain trim4 gtrim4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtoff4 gtrim4 trimb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* half-unit partners, on while their bit is high
xmapassn0 drain trim0 galt0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmapassp0 drain trimb0 galt0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmaoff0 galt0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

xmapassn1 drain trim1 galt1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmapassp1 drain trimb1 galt1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmaoff1 galt1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* steering
xmsteera steer cha capa vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drops under 10 mV at 6 uA
xmsteerb steer chb capb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends mirror
