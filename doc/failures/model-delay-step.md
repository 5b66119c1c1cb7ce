# Delay transients read capa's half-period short

At tt the model read 0.26% above the circuit at 110 kOhm on range 2. Its delay runs used the trapezoidal rule at a step of a 300th of a half-period with ngspice's default trtol of 7, and read capa's half-periods 0.3 to 0.4 ns short against the same run at a 1500th. With trtol set to 1 a 300th agreed with the 1500th within 0.01 ns, and a 200th within 0.01% of the period, so the delay deck now runs at a 200th with trtol 1.
