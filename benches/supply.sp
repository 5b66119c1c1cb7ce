whole circuit at 3 MOhm on range 3 at the corner's supply and at both ends of the supply range
.param vsup={vdd} range=3 code=16 calon=0 rsensor=3e6 switchtime=1 later=0 latercal=0
.include ../cells/dialrange.spice
.include controls.inc
.include board.inc
.include held.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.control
save v(osc)
* a half-nanosecond step, because at 1 ns the trapezoidal rule gave one short period at 1.98 V and ff_hot
tran 0.5n 10u
wrdata supply_corner.dat v(osc)
let steps_corner = length(time)
echo "steps_corner = $&steps_corner"
rusage tranpoints trantime

alterparam vsup=1.62
reset
tran 0.5n 10u
wrdata supply_1.62.dat v(osc)
let steps_1v62 = length(time)
echo "steps_1v62 = $&steps_1v62"
rusage tranpoints trantime

alterparam vsup=1.98
reset
tran 0.5n 10u
wrdata supply_1.98.dat v(osc)
let steps_1v98 = length(time)
echo "steps_1v98 = $&steps_1v98"
rusage tranpoints trantime
.endc
.end
