.subckt timer vdd vss ib_cmpa ib_cmpb vth capa capb cha chb osc

* comparator a bias
xmbiasa ib_cmpa ib_cmpa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ gm/id 12, 2 uA with vsg near 0.6 v
xmtaila taila ib_cmpa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=44 l=1 nf=11 ad=12.76 as=12.76 pd=94.38 ps=94.38  $ 11 fingers of the diode, 22 uA

* comparator a first stage
xmina xa capa taila taila sky130_fd_pr__pfet_01v8_lvt w=11 l=0.35 ad=3.19 as=3.19 pd=22.58 ps=22.58  $ gm/id 14, about 1 uA/um
xmrefa xra vth taila taila sky130_fd_pr__pfet_01v8_lvt w=11 l=0.35 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmloada xa xa vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16  $ gm/id 9, two 1 um fingers hold xa near 0.75 v
xmloadra xra xra vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16

* comparator a second stage
* every nmos of the second stage and output works at the same drain voltage behind a cascode on vbn, so the
* decision point is set by matched fingers and not by the level of r or vdd
xmn2a yna xa vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.35 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74  $ three fingers of the load, current gain 1.5
xmn2ra ona xra vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.35 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74
xmk2a ya vbna yna vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ gm/id 14, short cascode keeps yn and rn level
xmk2ra oa vbna ona vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpda ya ya vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74  $ gm/id 10, three 1 um fingers
xmpoa oa ya vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74

* comparator a output
* the output pmos copies the mirror through a cascode on vbp, which holds its drain near the diode voltage
xmp3a rpa oa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74  $ same fingers as the diode
xmn3a rna xa vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.35 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74
xmkpa r vbpa rpa vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ gm/id 12, holds rp near the diode voltage
xmkna r vbna rna vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator a cascode bias
xmbspa vbna ib_cmpa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2 uA copy for the cascode gates
xmbnca vbna vbna vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long diode puts vbn about 0.75 v
xmbsna vbpa vbna vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbpca vbpa vbpa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long diode puts vbp about 1 v under vdd

* comparator b bias
xmbiasb ib_cmpb ib_cmpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtailb tailb ib_cmpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=44 l=1 nf=11 ad=12.76 as=12.76 pd=94.38 ps=94.38

* comparator b first stage
xminb xb capb tailb tailb sky130_fd_pr__pfet_01v8_lvt w=11 l=0.35 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmrefb xrb vth tailb tailb sky130_fd_pr__pfet_01v8_lvt w=11 l=0.35 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmloadb xb xb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xmloadrb xrb xrb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16

* comparator b second stage
xmn2b ynb xb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.35 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74
xmn2rb onb xrb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.35 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74
xmk2b yb vbnb ynb vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmk2rb ob vbnb onb vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpdb yb yb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74
xmpob ob yb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74

* comparator b output
xmp3b rpb ob vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74
xmn3b rnb xb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.35 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74
xmkpb s vbpb rpb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmknb s vbnb rnb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator b cascode bias
xmbspb vbnb ib_cmpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbncb vbnb vbnb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbsnb vbpb vbnb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbpcb vbpb vbpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* nor latch
* the q gate pulls up harder so a symmetric power-up resolves to q high
xmnaq q r vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ wide input so r switches the latch early, wider pull-up on q
xmnbq q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpaq sq r vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmpbq q qb sq vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmnaqb qb s vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnbqb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpaqb sqb s vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xmpbqb qb q sqb vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1

* non-overlapping phases
xmnqn qn q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmpqn qn q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
* cha and chb are driven by the phase nor gates directly, two stages less on the loop delay
xmnacha cha qn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the steering gate and the capb reset
xmnbcha cha db vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpacha scha qn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpbcha cha db scha vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmnachb chb q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnbchb chb da vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpachb schb q vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpbchb chb da schb vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* gap delay
xmnda1 da1 cha vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ long channel sets about 1 ns over the chain
xmpda1 da1 cha vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmnda2 da2 da1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpda2 da2 da1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmnda3 da3 da2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpda3 da3 da2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmnda4 da da3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpda4 da da3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmndb1 db1 chb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpdb1 db1 chb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmndb2 db2 db1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpdb2 db2 db1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmndb3 db3 db2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpdb3 db3 db2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmndb4 db db3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpdb4 db db3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26

* capacitors and resets
xcapa capa vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcapb capb vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xmresa capa chb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ discharges 1 pF in a few ns
xmresb capb cha vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffer
xmno1 on q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpo1 on q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmno2 osc on vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmpo2 osc on vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

.ends timer
