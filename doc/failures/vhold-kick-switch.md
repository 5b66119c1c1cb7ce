# Start-up tail blocked at ss_cold

At ss_cold the startup bench saw no oscillation at 15 us, from all nodes at 0 V and from both capacitors above the threshold, while tt and ff_hot met the row. A plain run of the same deck showed the OTA's tail node near 0.1 V until 12 us and the pass gate at 45 mV, with the test pin still at 0 V.

The start-up tail passed through a standard-threshold PMOS switch whose gate is at 0 V while cal is high. Its source, the drain of the start-up current source, sits about 0.2 V below vdd, so at 0 C on the slow corner the switch stayed below its threshold of about 1.1 V until the supply had nearly finished its ramp. The switch is now an lvt device of 2/0.35, which conducts once the supply passes about 0.9 V.

With the switch mended the period still first settled at 16 us. The start-up current source was an 80/4 device on the node of the 100 nA floor diode, and its 320 um2 of gate took that node about 13 us to charge at ss_cold, where the floor is 70 nA. The source is now a 10/0.5 device of the same W/L.

The lvt switch then leaked into the tail with cal low. At ff_hot the loop margin at 12.5 MOhm on range 3 fell from 55 to 37 degrees, because tens of nA of leakage doubled the OTA tail at 32 nA of film current. Two lvt switches of 1/1 in series now carry the start-up current, and the margin there is back at 55 degrees. The start-up source was cut to fifteen times the floor diode's W/L (about 1.5 uA), which keeps the margin at 110 kOhm with cal high at 46 degrees at ff_hot.
