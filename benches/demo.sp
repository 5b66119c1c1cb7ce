whole circuit at tt with 316 kOhm on range 2
.param vsup={vdd} range=2 code=16 calon=0 rsensor=316.23k switchtime=1 later=0 latercal=0
.include ../cells/dialrange.spice
.include controls.inc
.include board.inc
.include held.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* the step and length of the whole bench's range 2 run, whose last eight periods read settled
.option reltol=1e-4 trtol=1

.control
save v(osc)
tran 3n 6u
wrdata demo.dat v(osc)
let steps_demo = length(time)
echo "steps_demo = $&steps_demo"
rusage tranpoints trantime
.endc
.end
