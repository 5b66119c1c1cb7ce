# Unknown check that saw unknowns in known outputs

The self-checking bench first tested the code and err at done with `$isunknown({trim, err})`, and every search failed that check although both were plainly 0 or 1 in the log. Icarus 13 returns 1 from `$isunknown` on a concatenation of known values (a six-bit concatenation of a known vector and a known bit reproduces it), while the same call on a single vector is right. The benches now test a group for unknown bits by its reduction XOR against `1'bx`, and the reset test compares each output bit with 0 and 1.
