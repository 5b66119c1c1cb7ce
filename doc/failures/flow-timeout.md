# Logic flow past its time-out

In a clean-clone CI run the flow bench gave no value: the stock OpenROAD flow of the calibration logic had not finished after the 20 minutes that flow/run.py allowed it, so logic_setup_slack, logic_hold_slack and logic_routed failed as unmeasured. The same flow, run alone on this machine with 3 cores, takes 5.5 minutes of wall time and 8.5 minutes of CPU time (`python3 flow/run.py`); in the previous clean-clone run on this machine, beside the analog benches, it took 4.8 minutes. Two thirds of it is routing: pin access runs twice (in global and in detailed routing, about 35 s each) and the detailed router needs four passes (299, 136, 158 and 0 violations).

The cause was a hang guard set at 20 minutes of wall time for work that is bounded by counts (30 congestion passes, 64 routing passes at most), on a machine shared with three corners of the trim bench and eight other benches; the run that failed reported only that make timed out. The guard is now 50 minutes inside a bench limit of 60 (`minutes = 60` on the flow bench), timing runs get 10 minutes, and a time-out names the stage whose log was written last, so that a slow stage can be told from a hung one. The flow, its settings and its figures are unchanged.
