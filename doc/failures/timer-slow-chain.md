# Slow comparator chain

The first comparator built from balanced copies (each stage pushing with a copy of the reference diode and pulling with a copy of the first-stage mirror) held the trip point within 0.2 mV over 1.62 to 1.98 V at tt and ss_cold, but its loop delay at 4.5 mV/ns was 3.1 ns at tt and ss_cold and 3.6 ns at ff_hot on a voltage ramp in schematic runs of the timer alone. Each high-impedance node started from a rail and had to slew to the reference level on the small current that the input imbalance gives just after the crossing, and at ff_hot the output still had 0.5 V to fall below the reference level before a standard inverter switched. The devices were made narrow (0.5 um loads, 0.75 um copies) so the nodes carry less capacitance at the same current, the tail went from 20 to 24 uA, a fourth copy replaced the inverter, the phase gates drive cha and chb directly, and a clamp holds the widest-swinging node (ka) near its reference level. On the same voltage ramp the delay at 4.5 mV/ns fell to 1.82 ns at ss_cold (schematic, timer alone).

A first clamp from vdd held ka one threshold under ya but carried the full mirror current whenever its capacitor was below the threshold, and the timer drew 140 uA at tt. The clamp now takes its current from the comparator's own tail, where it only borrows from the input pair, and the timer block bench reads 99 uA at tt (idd_timer_ua, schematic).
