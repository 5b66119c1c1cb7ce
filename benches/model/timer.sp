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
save v(vdd) v(xdut.vth) v(xdut.xtimer.q) v(xdut.xtimer.qb) v(xdut.capa) v(xdut.capb) v(xdut.cha) v(xdut.chb)
alter vlog dc = 20

* static trip of both comparators, with the holders of q and qb open
* The delay is taken from the ramp's crossing of this level, so that it holds no static offset.
* The other capacitor is held high, so the latch follows the swept comparator without hysteresis.
* The gain of the first stage is only about one, so mismatch in the chain moves the trip by
* as much as the first stage's own offset. Each sweep narrows the window of the one before.
op
let value = v(vdd) / 2
set middle = $&value
alter rq = 1e15
alter rqb = 1e15
let value = v(xdut.vth)
set threshold = $&value
@TRIPS@
destroy all

* ramps, with the holders open
alter rq = 1e15
alter rqb = 1e15
alter rcapa = 1e15
alter rcapb = 1e15
@POINTS@
.endc
.end
