# Loop bench blind to the ring through vset

With the vset decoupling capacitor removed, a transient of the whole circuit at 1 kOhm on range 0 still rang (the pin swung from 1 mV to 208 mV), but the loop bench read 75 degrees there, and the closed-loop response from vref to the pin showed its 3.2 MHz bump only below its DC gain, under the string's roll-off. The series break between vset and the OTA input sees the second loop only as the return ratio -v(vset)/v(vset_hold), which reached 3.9 with 24 degrees of margin. The bench now takes that return ratio at every point and counts its margin where it reaches unity.
