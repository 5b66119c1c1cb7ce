# Timer bench start-up cases ran with the ramp sources attached

The timer bench printed start_zero_ok = 0 and start_ramp_ok = 0 at all four corner crossings, while the same cases had passed when they stood earlier in the deck. The loop-delay runs, which had moved ahead of them, tie capa to a voltage ramp and capb to a hold source through 1 Ohm, and the start-up cases inherited both ties, so neither capacitor could charge. The supply sources were also plain dc sources, so their pwl could not be altered. The start-up cases now take both ties back to 1e12 Ohm first, and the supplies carry a flat pwl beside their dc value. A copy of the deck with only the start-up cases, run after the ties were set, printed start_zero_ok = 1 and start_ramp_ok = 1 at all four crossings (`signoff sim` on a trial configuration, schematic).

The whole mended bench was then run at the four crossings (`signoff sim -j 4 benches/crossings.toml timer_block --corner slow_cold_high_supply,fast_hot_low_supply,slow_passives_low,fast_passives_high`, schematic, about 90 minutes for the slowest crossing on a shared machine). Both start-up cases read 1 at all four, and doc/crossings.md now holds that run.
