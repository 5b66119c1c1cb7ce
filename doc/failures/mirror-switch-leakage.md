# Mirror gate switch leakage

With minimum-length gate switches the range 3 ratio at 40 nA was 13.5% low at ff_hot and 2% low at tt. Each off PMOS of a transmission gate or pull-up leaked about 0.5 nA from vdd into the diode node at 70 C, and five of them supplied part of the film current that the diode should carry. The gate switches and pull-ups were lengthened to 2 um, which brings their leakage under 1 fA. The range 3 error at 40 nA is now -0.22% at ff_hot.
