# Timer comparator trips below vth

The output stage of each comparator is a copy of the second stage, but its drain sits near the latch threshold while the second stage mirror sits one lvt VSG below vdd. The difference in drain voltage unbalances the copy, so the comparator trips before its input reaches vth. The static trip point is 2.4 to 3.7 mV low at tt, 0.6 to 1.3 mV low at ss_cold and 17.7 to 23.5 mV low at ff_hot, over 1.62 to 1.98 V. The trip point moves 1.3 mV (tt), 0.8 mV (ss_cold) and 5.8 mV (ff_hot) across the supply range, against about 1 mV. A constant offset acts as a change of vth and is removed by calibration, but its supply dependence is not, so this is still open. A longer channel in the output stage, or a cascode that holds its drain at the mirror's level, is the next step.

A second stage built from regular-threshold PMOS (L 0.35 um, about five times the output resistance of the lvt device) puts the mirror level near 0.7 V, close to the latch threshold. With an lvt NMOS diode from oa to r that limits the swing of oa, the static trip point stays 0.1 to 0.5 mV above vth and moves at most 0.43 mV over 1.62 to 1.98 V at every corner. The loop delay at 4.5 mV/ns then rises to 3.2 ns (tt, ff_hot) and 4.2 ns (ss_cold), because oa and r each integrate a small current imbalance over a few hundred millivolts. A third version keeps the lvt second stage and balances it with cascodes instead. Every nmos mirror of the second stage and of the output works behind an lvt cascode on one gate voltage (vbn, about 0.75 V), and the output pmos copies the diode through a cascode on vbp (about 1 V under vdd), so its drain stays near the diode voltage. The first-stage loads are regular-threshold nmos, which keeps xa near 0.75 V and the input pair saturated at ff_hot. Mirrors are built from equal 1 um fingers, because the narrow-width effect alone makes a 2 um device carry 16% more than two 1 um fingers. With a 20 uA tail, a 1 um latch input and the phase NOR gates driving cha and chb directly, the trip point moves 0.25 mV (ss_cold) and 0.67 mV (ff_hot) over 1.62 to 1.98 V, but the loop delay at 4.5 mV/ns is 3.07 ns at ss_cold. A 22 uA tail gives 2.56 ns (tt) and 2.97 ns (ss_cold), but the shift at ff_hot rises to 1.18 mV and the timer draws 112 uA at tt. The delay is set by r, which starts from the rail and is charged by a current that grows linearly with the input ramp.

The version in the cell is unchanged until a second stage is found that meets both limits.

The chain of balanced copies that replaced this comparator (note "Slow comparator chain") moves its trip point by at most 0.2 mV over 1.62 to 1.98 V at every corner.
