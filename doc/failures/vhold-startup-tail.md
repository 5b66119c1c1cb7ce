# Film loop too slow after a supply ramp

With a start-up tail of 0.5 uA the whole circuit's period was still 55% short 15 us after the start of a 10 us supply ramp (startup bench at tt). The bias is within 2% at 7.7 us, and from then the OTA must slew the pass gate, its 1.35 pF compensation capacitor and the gate capacitance of the 480/2 pass device by about 0.65 V. At 0.5 uA that took until about 16 us.

The start-up tail, which flows only while cal is high, was raised to about 2 uA (twenty times the floor diode). The startup bench then read 0.35% at tt, and the loop margin at 110 kOhm with cal high fell from 62 to 55 degrees.
