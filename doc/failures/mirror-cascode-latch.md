# Mirror cascode bias held off

The first mirror had a cascode on the unit copy that feeds the cascode bias diode. With every cascode off, that copy carried no current, so vcas stayed near vdd and the film current pulled the diode node to -0.47 V at the first operating point. This is a second stable state of the loop and not a convergence artefact. The copy now has no cascode, so a falling diode node turns it on and pulls vcas down. Every later run of the mirror block bench found the normal state at tt, ss_cold and ff_hot.
