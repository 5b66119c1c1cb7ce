model bench: loop delay of the timer on ideal ramps, with the drawn steering node
.include @HEADER@
.include @NETLIST@
.param vsup={vdd}
.include @ROOT@/cells/dialrange.spice
.include @ROOT@/benches/model/fixture.inc
.include @CELLS@

* ideal charging current
* The film is open, so the mirror's outputs carry no current and the steering node keeps only
* its drawn load. The comparators take their bias from the bias cell and vth from the taps.
icharge vdd xdut.xmirror.steer dc 0

* capb charges first from near its threshold, then capa and capb each ramp once from empty
.ic v(xdut.xtimer.q)=0 v(xdut.xtimer.qb)={vsup} v(xdut.capa)=0 v(xdut.capb)=0.42

.control
* noopiter and KLU, as in the calibration deck
* Steps of at most 1 ns and trtol 1, because coarser steps let the trapezoidal rule pass over the
* comparator's snap.
option klu noopiter trtol=1
save v(xdut.capa) v(xdut.capb) v(xdut.cha) v(xdut.chb) v(xdut.vth) v(xdut.xtimer.xa) v(xdut.xtimer.xra) v(xdut.xtimer.xb) v(xdut.xtimer.xrb)
alter vlog dc = 20

* first-stage balance of both comparators, bracketed as in the calibration deck
* The delay is taken from the ramp's crossing of this level, so that it holds no static offset.
op
let value = v(xdut.vth)
set threshold = $&value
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
alter vcapa dc = $&balance_a_level
alter vcapb dc = $&balance_b_level
op
let balance_a_middle = v(xdut.xtimer.xa) - v(xdut.xtimer.xra)
let balance_b_middle = v(xdut.xtimer.xb) - v(xdut.xtimer.xrb)
print balance_a_middle balance_b_middle
destroy all

* ramps, with the holders open
alter rq = 1e15
alter rqb = 1e15
alter rcapa = 1e15
alter rcapb = 1e15
@POINTS@
.endc
.end
