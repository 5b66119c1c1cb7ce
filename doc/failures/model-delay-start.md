# Delay read from a first period that had not settled

The delay deck starts each run from the held operating point with capb charging from mid-ramp. Started from 0.25 V, capa's first half-period at 110 kOhm (code 19, tt) was 111.22 ns and settled to 111.00 ns over four periods, and capb's halves ran 0.35 ns longer than capa's throughout. A delay taken from capa's first half alone was therefore both unsettled and one-sided. Each ramp starts near 0.15 V, so the steering node's mean over a ramp is near 0.32 V, and the held point and the capacitors' mid-ramp level are now 0.32 V. The first whole period, capa's half and then capb's, reads 222.36 ns, within 0.01% of the settled period, and the delay is taken from that period.
