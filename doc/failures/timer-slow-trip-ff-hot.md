# Comparator slow to decide near its trip at ff_hot

Measured from the ramp's crossing of each comparator's static trip, the timer deck reads loop delays at ff_hot of 18.6 ns at 0.28 mV/ns, 10.9 ns at 0.55 mV/ns and 5.9 ns at 1.33 mV/ns (model bench, both comparators alike), over twice their budgets of 7.7, 4.7 and 2.9 ns, so the row loop_delay reads 2.41 times the budget at that corner against 2. At tt the same deck reads 7.7 ns at 0.25 mV/ns against 8.3 ns, and at 4.5 mV/ns the delay is 2.24 ns at tt and 2.92 ns at ff_hot, against 2.0 ns.

The static trip at ff_hot is about 0.493 V, 6 mV under vth, from a dc sweep of capa with the latch following comparator a. On the ramp at 0.28 mV/ns the comparator's output r was still under 0.1 V when capa passed that level, and it crossed half the supply 20 ns later with capa 5 mV higher. Near its trip the output node is charged by the small difference of two currents, so the comparator needs about 4 mV of overdrive before it swings, and that overdrive divided by the slope is the excess. The model itself is not affected, because its delay table carries the excess as it is measured, so the model bench keeps its other figures and fails only on a negative delay, which would mean an error of another term. The comparator misses its delay budget on slow ramps at ff_hot, which signoff/pending lists. The comparator's output stage is unchanged.
