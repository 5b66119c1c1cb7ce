model bench: trim codes at the calibration point, capacitors, comparator thresholds and noise
.include @HEADER@
.include @NETLIST@
.param vsup={vdd}
.include @ROOT@/cells/dialrange.spice
.include @ROOT@/benches/model/fixture.inc
.include @CELLS@

.control
* Newton from the last solution fails at every dc point of this circuit, so noopiter goes to gmin
* stepping at once, and KLU takes it in a third of the time of sparse, which stalls into true gmin
* stepping. .noise runs only with sparse, so the deck switches back for it. Every vector is saved,
* because a save list leaves .noise nothing to write.
option klu noopiter
save all @m.xdut.xtimer.xmresa.msky130_fd_pr__nfet_01v8[id]

* every trim code on range 2 with 110 kohm on the test pin
alter vlog dc = 20
alter vcal dc = 1
dc vcode 0 31 1
wrdata calibration_codes.dat i(vcapa) v(testpin) v(xdut.vset) v(xdut.vth) v(vref) @m.xdut.xtimer.xmresa.msky130_fd_pr__nfet_01v8[id]

* capacitance of capa with the steering node, and of capb alone, at mid-ramp
alter vcode dc = 16
alter vcapb dc = 0.32
op
let value = v(vdd)
set supply = $&value
let value = v(xdut.vth)
set threshold = $&value
alter vcapa ac = 1
ac lin 1 1meg 1meg
let c_charging_a = -imag(i(vcapa))/(2*pi*real(frequency))
print c_charging_a
alter vcapa ac = 0
alter vcapb ac = 1
ac lin 1 1meg 1meg
let c_reset_b = -imag(i(vcapb))/(2*pi*real(frequency))
print c_reset_b
alter vcapb ac = 0

* the same with the phase turned over
alter vq dc = 0
alter vqb dc = $supply
op
alter vcapb ac = 1
ac lin 1 1meg 1meg
let c_charging_b = -imag(i(vcapb))/(2*pi*real(frequency))
print c_charging_b
alter vcapb ac = 0
alter vcapa ac = 1
ac lin 1 1meg 1meg
let c_reset_a = -imag(i(vcapa))/(2*pi*real(frequency))
print c_reset_a
alter vcapa ac = 0
alter vq dc = $supply
alter vqb dc = 0

* first-stage balance of both comparators
* Mismatch moves it by tens of millivolts, so it is bracketed 40 mV either side of vth and then
* taken once more at the straight-line estimate of each comparator.
let balance_low_level = $threshold - 40m
print balance_low_level
alter vcapa dc = $&balance_low_level
alter vcapb dc = $&balance_low_level
op
let balance_a_low = v(xdut.xtimer.xa) - v(xdut.xtimer.xra)
let balance_b_low = v(xdut.xtimer.xb) - v(xdut.xtimer.xrb)
print balance_a_low balance_b_low
set low_a = $&balance_a_low
set low_b = $&balance_b_low
let balance_high_level = $threshold + 40m
print balance_high_level
alter vcapa dc = $&balance_high_level
alter vcapb dc = $&balance_high_level
op
let balance_a_high = v(xdut.xtimer.xa) - v(xdut.xtimer.xra)
let balance_b_high = v(xdut.xtimer.xb) - v(xdut.xtimer.xrb)
print balance_a_high balance_b_high
let balance_a_level = $threshold - 40m + 80m * $low_a / ($low_a - balance_a_high)
let balance_b_level = $threshold - 40m + 80m * $low_b / ($low_b - balance_b_high)
print balance_a_level balance_b_level
set level_a = $&balance_a_level
alter vcapa dc = $&balance_a_level
alter vcapb dc = $&balance_b_level
op
let balance_a_middle = v(xdut.xtimer.xa) - v(xdut.xtimer.xra)
let balance_b_middle = v(xdut.xtimer.xb) - v(xdut.xtimer.xrb)
print balance_a_middle balance_b_middle

* static trip of both comparators, with the holders of q and qb open
* The other capacitor is held high, so the latch follows the swept comparator without hysteresis.
* The gain of the first stage is only about one, so mismatch in the chain moves the trip by
* as much as the first stage's own offset. Each sweep narrows the window of the one before.
let value = v(vdd) / 2
set middle = $&value
alter rq = 1e15
alter rqb = 1e15
let value = v(xdut.vth)
set threshold = $&value
@TRIPS@
alter rq = 1
alter rqb = 1

* comparator a's noise at its balance, referred to capa
alter vcapa dc = $level_a
alter vcapb dc = 0
alter vcapa ac = 1
option sparse
noise v(xdut.xtimer.xa, xdut.xtimer.xra) vcapa dec 10 1k 10g
setplot previous
wrdata comparator_noise.dat onoise_spectrum inoise_spectrum
.endc
.end
