# Trim reading taken while the gate line settled

On the extracted mirror, the trim bench at tt refused the point at 100 kOhm on range 1 with a drift of 3.4% between the halves of its reading. The run held nine periods, and the second one, 2247 ns against 1975 ns, fell inside the last eight that the bench reads, because the drawn mirror's wiring makes its gate line settle about twice as slowly as the schematic's. Each run now lasts one period longer and skips the first two, and range 3 allows 1.6 us of settling per MOhm instead of 0.8 us.
