# Start-up bench past its time-out

In a clean-clone CI run on this machine, started while a timer run at the corner crossings (four ngspice runs of about 90 minutes) and private trial runs of the gains and model benches shared its 8 cores, the startup bench had not finished at tt and at one more corner after 30 minutes, so the rows startup and bias_startup had no value and the sign-off failed. In the clean-clone run before it, alone on the machine, the same bench took 1,152 to 1,237 s a corner; in the loaded run the supply bench took 1,325 to 1,499 s and the whole bench 1,127 to 1,175 s, also close to the same limit.

The cause was the default time-out of a deck bench, 30 minutes, for decks whose work is fixed by their stop time and step (a 15 us start-up from 0 V, and the supply and whole transients) and which take two thirds of it on an idle machine. The startup, supply and whole benches now allow 60 minutes a run; their decks and figures are unchanged. The trim bench already had 120 minutes and the flow 60 (failure note on the logic flow's time-out).
