.subckt dialrange vdd vss vref sensor testpin rsel0 rsel1 rsel2 rsel3 trim0 trim1 trim2 trim3 trim4 cal osc
xbias vdd vss ib_floor ib_cmpa ib_cmpb bias
xtaps vref vss rsel0 rsel1 rsel2 rsel3 vset vth taps
xvhold vdd vss ib_floor tail vset cal sensor testpin drain vhold
xmirror vdd vss drain tail rsel0 rsel1 rsel2 rsel3 trim0 trim1 trim2 trim3 trim4 cha chb capa capb mirror
xtimer vdd vss ib_cmpa ib_cmpb vth capa capb cha chb osc timer

* wire loads of the nets between blocks, at 0.1 fF/um on met1 and met2 over field
* lengths assume the floor plan: taps and bias on the left, vhold beside the mirror, the timer right of it
cw_drain drain vss 15f $ 150 um, pass drain to the diode
cw_tail tail vss 15f $ 150 um, tail copy to the ota
cw_vset vset vss 20f $ 200 um, string to the ota input
cw_vth vth vss 30f $ 300 um, string to both comparators
cw_floor ib_floor vss 20f $ 200 um
cw_cmpa ib_cmpa vss 20f $ 200 um
cw_cmpb ib_cmpb vss 20f $ 200 um
cw_capa capa vss 10f $ 100 um, steering switch to capacitor a and its comparator
cw_capb capb vss 10f $ 100 um
cw_cha cha vss 15f $ 150 um, phase a to its steering and reset gates
cw_chb chb vss 15f $ 150 um
cw_rsel0 rsel0 vss 30f $ 300 um, to the tap select and the mirror switches
cw_rsel1 rsel1 vss 30f $ 300 um
cw_rsel2 rsel2 vss 30f $ 300 um
cw_rsel3 rsel3 vss 30f $ 300 um
cw_trim0 trim0 vss 15f $ 150 um, to the trim switches
cw_trim1 trim1 vss 15f $ 150 um
cw_trim2 trim2 vss 15f $ 150 um
cw_trim3 trim3 vss 15f $ 150 um
cw_trim4 trim4 vss 15f $ 150 um
cw_cal cal vss 15f $ 150 um, to the pin select
.ends dialrange
