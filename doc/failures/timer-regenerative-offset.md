# Regenerative comparator stage trips early

A comparator whose second stage was a current-mode latch (diode and cross-coupled PMOS loads, twice as wide as the diodes, on mirrored first-stage currents) tripped 38.5 to 39.9 mV below vth at tt, and 57 mV below with cascoded mirrors, in schematic sweeps of the comparator alone. Before the fold the off side of the latch sits near vdd while the on side sits one VSG below it, so the cross-coupled device and its NMOS sink work at other drain voltages than the devices they are meant to match, and the fold comes at a current ratio far from the drawn one. With a ratio of 1.25 the offset fell to 0.1 mV at tt but rose to 6.6 to 9.9 mV at ff_hot, where the latch no longer folds at all. Regeneration ahead of enough gain was dropped. The comparator now decides in a chain of balanced copies and keeps only a weak feedback at its output.
