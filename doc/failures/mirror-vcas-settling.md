# Mirror cascode gate settling

On range 3 the oscillator frequency drifted for about 12 us after start-up. The cascode gate vcas carried about 140 units of 20/0.5 cascode fingers and was held only by a W=1/L=2 diode on a tenth of the film current, so its time constant was several microseconds at 400 nA film and tens of microseconds at 40 nA. When the steering node first ramped to 0.5 V, the range 3 cascode's gate-drain capacitance lifted vcas by 10 to 20 mV, and each millivolt moved the output current through the mirror devices' drain voltages. The cascodes are now 2.5/0.5 fingers at eight times the unit's current density, which cuts the capacitance on vcas and on the steering node eightfold. The bias copy now carries 0.3 of the film current into a W=3/L=2 diode, which adds 12 uA of supply current at 60 uA film. vcas now settles to 0.2 mV within about 0.8 us at 400 nA and 7 us at 40 nA. Three periods after start-up the output current is within 0.1% of its final value at tt and ss_cold, but at ff_hot it is still 0.12% off.
