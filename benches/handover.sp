whole circuit from calibration at 110 kOhm to 10 MOhm on range 3
.param vsup={vdd} range=2 code=16 calon=1 rsensor=10meg switchtime=0.5u later=3 latercal=0
.include ../cells/dialrange.spice
.include controls.inc
.include board.inc
.include held.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.control
save v(osc) v(sensor)
tran 3n 150u
wrdata handover.dat v(osc)
wrdata handover_pin.dat v(sensor)
let steps_handover = length(time)
echo "steps_handover = $&steps_handover"
rusage tranpoints trantime
.endc
.end
