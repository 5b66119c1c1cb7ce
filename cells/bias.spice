.subckt bias vdd vss ib_floor ib_cmpa ib_cmpb
.ends bias
