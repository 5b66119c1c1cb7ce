.subckt timer vdd vss ib_cmpa ib_cmpb vth capa capb cha chb osc

* comparator a bias
xmbiasa ib_cmpa ib_cmpa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ gm/id 12, takes the 2 uA sink of the bias cell
xmtaila taila ib_cmpa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58  $ 24 uA, twelve times the bias, sets the chain's speed at ss_cold
cwtaila taila vss 0.8f  $ 8 um

* comparator a input pair
* The loads are lvt because a regular-threshold diode at ff_hot lifts xa to the tail and
* leaves the input pair without drain voltage.
xmina xa capa taila taila sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ weak inversion at 12 uA for the most gm per current
xmrefa xra vth taila taila sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ matches xmina
xmloada xa xa vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ diode load limits the swing to about 50 mV, narrow for a fast node
xmloadra xra xra vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ matches xmloada
cwxa xa vss 1.2f  $ 12 um
cwxra xra vss 1.2f  $ 12 um

* comparator a gain chain
* Every stage pushes with a copy of xmpdiodea and pulls with a copy of xmmira, so each one
* balances exactly when its input and its output sit at ya, whatever vdd is.
xmmira ya xa vss vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.3 ad=0.22 as=0.22 pd=2.08 ps=2.08  $ 1.5 times the load current, 18 uA at balance
xmpdiodea ya ya vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.75 l=0.35 ad=0.22 as=0.22 pd=2.08 ps=2.08  $ sets ya, small for little gate load on the chain
xmpoa oa ya vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.75 l=0.35 ad=0.22 as=0.22 pd=2.08 ps=2.08  $ copy of xmpdiodea
xmnoa oa xra vss vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.3 ad=0.22 as=0.22 pd=2.08 ps=2.08  $ copy of xmmira from the reference side
xmpka ka oa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.75 l=0.35 ad=0.22 as=0.22 pd=2.08 ps=2.08  $ copy of xmpdiodea
xmnka ka xa vss vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.3 ad=0.22 as=0.22 pd=2.08 ps=2.08  $ copy of xmmira
xmpca ca ka vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.75 l=0.35 ad=0.22 as=0.22 pd=2.08 ps=2.08  $ copy of xmpdiodea
xmnca ca xra vss vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.3 ad=0.22 as=0.22 pd=2.08 ps=2.08  $ copy of xmmira from the reference side
* The clamp holds ka one threshold under the tail near the trip, so ka has less to slew.
* Its current comes out of the tail, not the supply, and it is off at balance at every corner.
xmclampa taila taila ka vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ short and wide so ka settles one threshold under the tail
cwya ya vss 0.8f  $ 8 um
cwoa oa vss 0.6f  $ 6 um
cwka ka vss 0.6f  $ 6 um
cwca ca vss 0.8f  $ 8 um

* comparator a output
xmpra r ca vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ twice the copy to drive the latch, the last stage needs no exact balance
xmnra r xa vss vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.3 ad=0.22 as=0.22 pd=2.08 ps=2.08  $ copy of xmmira
* A rising r pulls ca down, so the output completes its swing even on the slowest ramp.
* The hold current is a copy of the reference-side current, so it vanishes once capa is reset.
xmholda ca r ha vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum switch, little gate load on r
xmlimita ha xra vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ about 0.8 of the load current
cwr r vss 2f  $ 20 um to the latch

* comparator b bias
xmbiasb ib_cmpb ib_cmpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches comparator a
xmtailb tailb ib_cmpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58  $ matches comparator a
cwtailb tailb vss 0.8f  $ 8 um

* comparator b input pair
xminb xb capb tailb tailb sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ matches comparator a
xmrefb xrb vth tailb tailb sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ matches comparator a
xmloadb xb xb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ matches comparator a
xmloadrb xrb xrb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ matches comparator a
cwxb xb vss 1.2f  $ 12 um
cwxrb xrb vss 1.2f  $ 12 um

* comparator b gain chain
xmmirb yb xb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.3 ad=0.22 as=0.22 pd=2.08 ps=2.08  $ matches comparator a
xmpdiodeb yb yb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.75 l=0.35 ad=0.22 as=0.22 pd=2.08 ps=2.08  $ matches comparator a
xmpob ob yb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.75 l=0.35 ad=0.22 as=0.22 pd=2.08 ps=2.08  $ matches comparator a
xmnob ob xrb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.3 ad=0.22 as=0.22 pd=2.08 ps=2.08  $ matches comparator a
xmpkb kb ob vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.75 l=0.35 ad=0.22 as=0.22 pd=2.08 ps=2.08  $ matches comparator a
xmnkb kb xb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.3 ad=0.22 as=0.22 pd=2.08 ps=2.08  $ matches comparator a
xmpcb cb kb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.75 l=0.35 ad=0.22 as=0.22 pd=2.08 ps=2.08  $ matches comparator a
xmncb cb xrb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.3 ad=0.22 as=0.22 pd=2.08 ps=2.08  $ matches comparator a
xmclampb tailb tailb kb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches comparator a
cwyb yb vss 0.8f  $ 8 um
cwob ob vss 0.6f  $ 6 um
cwkb kb vss 0.6f  $ 6 um
cwcb cb vss 0.8f  $ 8 um

* comparator b output
xmprb s cb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ matches comparator a
xmnrb s xb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.3 ad=0.22 as=0.22 pd=2.08 ps=2.08  $ matches comparator a
xmholdb cb s hb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ matches comparator a
xmlimitb hb xrb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ matches comparator a
cws s vss 2f  $ 20 um to the latch

* nor latch
* The q side pulls up harder, so a symmetric power-up resolves to q high.
xmnaq q r vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ set input, wide to pull q down within 0.1 ns
xmnbq q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, only holds the state
xmpaq sq r vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1  $ 1.5 times the qb stack for the power-up preference
xmpbq q qb sq vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1  $ same as xmpaq
xmnaqb qb s vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches xmnaq
xmnbqb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, only holds the state
xmpaqb sqb s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ weaker stack, loses a symmetric power-up
xmpbqb qb q sqb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ same as xmpaqb
cwq q vss 1f  $ 10 um
cwqb qb vss 0.5f  $ 5 um

* non-overlapping phases
* Both phases come from q alone. Each nor gate drives its phase line directly, so a swap
* takes two gate delays after the latch.
xmnqn qn q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ on the swap path, drives the cha gate
xmpqn qn q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ twice the nmos for a symmetric edge
xmnapa cha qn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ opens the steering switch of capa fast
xmnbpa cha db vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as xmnapa
xmpapa spa qn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series pair raises cha; its edge follows the gap, so it may be slow
xmpbpa cha db spa vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as xmpapa
xmnapb chb q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches the cha gate
xmnbpb chb da vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches the cha gate
xmpapb spb q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches the cha gate
xmpbpb chb da spb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches the cha gate
cwqn qn vss 0.5f  $ 5 um

* gap delay
xmnda1 da1 cha vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ long channel sets about 1 ns over the chain
xmpda1 da1 cha vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ twice the nmos for symmetric edges
xmnda2 da2 da1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmnda1
xmpda2 da2 da1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ as xmpda1
xmnda3 da3 da2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmnda1
xmpda3 da3 da2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ as xmpda1
xmnda4 da da3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xmnda1
xmpda4 da da3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ as xmpda1
xmndb1 db1 chb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ matches the da chain
xmpdb1 db1 chb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ matches the da chain
xmndb2 db2 db1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ matches the da chain
xmpdb2 db2 db1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ matches the da chain
xmndb3 db3 db2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ matches the da chain
xmpdb3 db3 db2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ matches the da chain
xmndb4 db db3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ matches the da chain
xmpdb4 db db3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ matches the da chain
cwda da vss 1f  $ 10 um back to the nor gate
cwdb db vss 1f  $ 10 um back to the nor gate

* capacitors and resets
xcapa capa vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  $ 1 pF
xcapb capb vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  $ matches xcapa
xmresa capa chb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ discharges 1 pF in a few ns
xmresb capb cha vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches xmresa

* output buffer
xmno1 on q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, keeps the load on q small
xmpo1 on q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ twice the nmos
xmno2 osc on vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ drives a flip-flop and 50 fF within 0.3 ns
xmpo2 osc on vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ twice the nmos
cwon on vss 0.5f  $ 5 um

.ends timer
