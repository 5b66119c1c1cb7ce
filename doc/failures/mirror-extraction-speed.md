# Extracted mirror slowed every top-level bench

With the mirror's layout key in place, every converter bench simulated Magic's extraction, which has one device a finger (418 fingers against about 120 instances in the schematic). The current bench took 103 s against about 31 s on the schematic, and the trim bench would not have fitted the sign-off's time. Merging the fingers into nf devices was tried first and is wrong, because the kit's threshold correction takes the device width, so 25 fingers of 2.5 um behaved as one 62.5 um device. The extraction is now merged by tools/merge_fingers.py into one finger a group with m and the kit's mult set to the count, which gave the same supply current and edges as Magic's netlist (218.686 uA both) in 45 s.
