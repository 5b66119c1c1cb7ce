whole circuit at trim code 16 on every range at its mid-decade resistor
.param vsup={vdd} range=0 code=16 calon=0 rsensor=3162.3 switchtime=1 later=0 latercal=0
.include ../cells/dialrange.spice
.include controls.inc
.include board.inc
.include held.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* reltol 1e-4 and trtol 1 hold the step short at the comparator's edge, so on the ramps it can
* grow to a 200th of the period; at the default trtol a 3 ns step scattered the periods by up to 0.6%
.option reltol=1e-4 trtol=1

.control
save v(osc)
tran 3n 6u
wrdata whole_range0.dat v(osc)
let steps_r0 = length(time)
echo "steps_r0 = $&steps_r0"
rusage tranpoints trantime

alterparam range=1
alterparam rsensor=31623
reset
tran 3n 6u
wrdata whole_range1.dat v(osc)
let steps_r1 = length(time)
echo "steps_r1 = $&steps_r1"
rusage tranpoints trantime

alterparam range=2
alterparam rsensor=316230
reset
tran 3n 6u
wrdata whole_range2.dat v(osc)
let steps_r2 = length(time)
echo "steps_r2 = $&steps_r2"
rusage tranpoints trantime

* range 3 runs longer, because its mirror gate line settles over several periods
* (1.6 us a MOhm on the drawn mirror, as in the trim bench's readings)
alterparam range=3
alterparam rsensor=3162300
reset
tran 3n 12u
wrdata whole_range3.dat v(osc)
let steps_r3 = length(time)
echo "steps_r3 = $&steps_r3"
rusage tranpoints trantime
.endc
.end
