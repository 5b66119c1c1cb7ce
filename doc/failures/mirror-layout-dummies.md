# Mirror layout dummies in the extracted netlist

The mirror's dummies were first drawn as whole fingers with every terminal on vdd. Magic extracts each as a transistor, so 182 idle devices joined the 418 real fingers, and the current bench ran about five times slower on the extraction than on the schematic. The dummies were then redrawn without a channel, with the diffusion cut under the poly, but their 546 pieces were left unconnected. Those floating nodes held only capacitance, so every operating point of the trim sweep went through gmin stepping and the sweep ran for over 20 minutes instead of 40 s. Each dummy's diffusion and poly are now tied to vdd through local interconnect, the extraction holds no transistor for a dummy and no floating node, and the current bench takes about twice as long as on the schematic.
