# Periods scattered at a coarse step with the default trtol

With reltol 1e-4 and the step capped at 3 ns (a 200th of the period at 1.58 MHz), the whole bench at tt read periods of 656.5 to 661.3 ns on ranges 0 to 2, where the settled period is 660.8 ns, and range 0 failed the drift test at 0.132%. The range 2 run alone (316 kOhm, code 16, schematic with the extracted mirror) read 656.9 to 661.3 ns under the same setting, but 660.8 ns with periods settling smoothly from 661.5 ns at trtol 3 or trtol 1, and 660.7 ns at a 1 ns cap with the default trtol.

At ngspice's default trtol of 7 the truncation error allowed at the comparator's edge is seven times larger, and with a 3 ns step leading into the edge a period came out up to 4 ns short. The whole, supply and demo decks and every trim point now run at trtol 1 beside reltol 1e-4. The start-up and current benches keep the default trtol at a 1 ns cap, where their figures moved by at most 0.019 points and 0.001% with the step halved (Integration step of the top-level benches, section Step noise).
