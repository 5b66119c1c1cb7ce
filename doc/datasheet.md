# dialrange_ohm_oscillator datasheet

The converter holds a metal-oxide film at a tap voltage of a resistor string, copies the film current into one fixed 0.5 to 5 uA decade with a subthreshold PMOS mirror, and turns that current into a frequency with a two-capacitor relaxation oscillator. Each of four ranges maps one decade of resistance to 5 MHz down to 0.5 MHz, so that f = 5 MHz x R0 / R, with readings valid from 0.4 to 6 MHz (0.83 R0 to 12.5 R0). A 5-bit trim sets every mirror ratio together. The calibration logic picks its code at start-up with 110 kOhm on the test pin.

## Pins

| pin | direction | function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground |
| vref | in | reference, 1.2 V nominal; the string draws about 2 uA from it, and the frequency does not depend on its value |
| sensor | analog | film to vss, 5 pF at most |
| testpin | analog | 110 kOhm calibration resistor to vss |
| rsel0 to rsel3 | in | one-hot range select, active high |
| trim0 to trim4 | in | trim code, a higher code gives a higher frequency |
| cal | in | high selects testpin and adds the start-up tail current of the film loop |
| osc | out | oscillator output, drives one flip-flop input and 50 fF |

## Ranges

| range | rsel | decade | film voltage | mirror ratio | R0 |
|---|---|---|---|---|---|
| 0 | rsel0 | 1 k to 10 kOhm | 50 mV | 0.1 | 1 kOhm |
| 1 | rsel1 | 10 k to 100 kOhm | 100 mV | 0.5 | 10 kOhm |
| 2 | rsel2 | 100 k to 1 MOhm | 200 mV | 2.5 | 100 kOhm |
| 3 | rsel3 | 1 M to 10 MOhm | 400 mV | 12.5 | 1 MOhm |

## Operation

At power-up cal is high, range 2 is selected and the trim code is 16. The search sets each bit from the MSB, skips two oscillator cycles, and counts ticks of a 50 MHz clock over the next 32. A count above 349 keeps the bit. The compare point is 4.585 MHz, half a trim step above the 4.545 MHz target, so the final code is the nearest one. A step that outlasts 1023 ticks from its trial bit counts as slow.

After calibration the host selects its range. The resistance follows from the frequency as R = R0 x 5 MHz / f, corrected by the 1/R line through the calibration point.

## Host timing

A change of range or of pin moves the film voltage, the mirror's gate line and its cascode gate, and the frequency is wrong until they settle. After the change from calibration to 10 MOhm on range 3, the slowest case, the host must wait the settling time below before it opens a gate.

HANDOVER

## Characteristics

RESULTS
