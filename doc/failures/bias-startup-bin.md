# Start-up device outside its model bin

The bias block's start-up pull-up was one pfet_01v8 of w=0.42 l=20. At ss and 0 C the kit's bin for that size gives a negative pclm, so plain ngspice stopped on "Pclm is not positive" during its model check, and only runs with the check switched off went through. A single device of that size at ss_cold and 1.62 V was tried in plain ngspice beside two l=10 devices in series. The pair runs with the check on at tt, ss_cold and ff_hot, and passes 0.350 uA at tt and 0.407 uA at ff_hot against 0.348 uA and 0.408 uA for the single device, so the pull-up is now that pair. The bias bench at the three corners reads 7.65, 7.27 and 7.57 us of settling (`signoff sim signoff/dialrange.toml bias_block`, schematic).
