.subckt taps vref vss rsel0 rsel1 rsel2 rsel3 vset vth
.ends taps
