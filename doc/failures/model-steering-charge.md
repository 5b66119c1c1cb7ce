# Model counted the steering node in the charge of a period

The first model took C as the capacitance of capa with the steering node attached, 1.47 pF from an AC run at the held operating point, and so predicted a half-period of 161 ns at 110 kOhm on range 2 where the circuit ran 116 ns. The steering node is never reset. When the phases swap it keeps its charge at the end of the ramp and hands it to the empty capacitor, which then starts near 0.15 V, so over a period the steering node's charge returns to where it began and only each capacitor's own C is emptied. The model now takes C from each capacitor with its reset on (1.05 pF at tt), and the 0.42 pF of the steering node sets only the ramp slope that the comparator sees.
