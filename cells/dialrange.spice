.subckt dialrange vdd vss vref sensor testpin rsel0 rsel1 rsel2 rsel3 trim0 trim1 trim2 trim3 trim4 cal osc
xbias vdd vss ib_floor ib_cmpa ib_cmpb bias
xtaps vref vss rsel0 rsel1 rsel2 rsel3 vset vth taps
xvhold vdd vss ib_floor tail vset cal sensor testpin drain vhold
xmirror vdd vss drain tail rsel0 rsel1 rsel2 rsel3 trim0 trim1 trim2 trim3 trim4 cha chb capa capb mirror
xtimer vdd vss ib_cmpa ib_cmpb vth capa capb cha chb osc timer
.ends dialrange
