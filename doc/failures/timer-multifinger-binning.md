# Multi-finger devices outside their model bin

Drawn with nf, the comparator's mirrors failed to load: an nfet_01v8 with w=4, nf=4 and l=0.3 stopped the run with "Pclm is not positive", and a pfet_01v8_lvt with w=4, nf=4 and l=0.5 with "Vsat is not positive". The kit's models pick their bin from the total width, so four 1 um fingers are simulated with the parameters of a 4 um device extrapolated to 1 um fingers. The timer's ratios are now set by width at one finger each, and where a ratio must hold across corners the devices share their width and length.
