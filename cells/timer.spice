.subckt timer vdd vss ib_cmpa ib_cmpb vth capa capb cha chb osc
.ends timer
