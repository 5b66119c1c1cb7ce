# Comparator threshold bracket too narrow under mismatch

The calibration deck took each comparator's first-stage balance from two points 3 mV either side of vth, which holds at the corners. At tt with mismatch (seed 5) comparator a's first stage read -16.6 mV with capa at vth, about 15 mV of input offset, so the two points would not have bracketed the balance and every sample like it would have failed. The deck now brackets 40 mV either side and adds a third point at the straight-line estimate, and the bench interpolates between the two points that bracket the balance.
