# Timer loop delay above budget

The first comparator used a PMOS pair into diode loads with half-size cross-coupled devices, a current-mirror second stage and a skewed inverter on the second-stage output. On the oscillator at 4.5 uA the loop delay was 3.1 ns at tt and 3.4 ns at ss_cold, against 2 ns. The cross-coupled loads halved the first-stage bandwidth, so the diode nodes lagged the input by about 1 ns, and the second-stage output had to swing about 0.5 V on a few microamperes before the inverter switched. The cross-coupled devices were removed, the tail was raised to 20 uA with a second-stage current gain of 1.5, and the inverter was replaced by a copy of the second stage whose NMOS is driven from the opposite diode node, so its output feeds the latch directly. The delay at 4.5 mV/ns fell to 1.66 ns at tt.
