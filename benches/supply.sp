whole circuit at 3 MOhm on range 3 at the corner's supply and at both ends of the supply range
.param vsup={vdd} range=3 code=16 calon=0 rsensor=3e6 switchtime=1 later=0 latercal=0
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
tran 3n 10u
wrdata supply_corner.dat v(osc)
let steps_corner = length(time)
echo "steps_corner = $&steps_corner"
rusage tranpoints trantime

alterparam vsup=1.62
reset
tran 3n 10u
wrdata supply_1.62.dat v(osc)
let steps_1v62 = length(time)
echo "steps_1v62 = $&steps_1v62"
rusage tranpoints trantime

alterparam vsup=1.98
reset
tran 3n 10u
wrdata supply_1.98.dat v(osc)
let steps_1v98 = length(time)
echo "steps_1v98 = $&steps_1v98"
rusage tranpoints trantime
.endc
.end
