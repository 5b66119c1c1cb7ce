.subckt vhold vdd vss ib_floor tail vset cal sensor testpin drain
.ends vhold
