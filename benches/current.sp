whole circuit supply current with 1 kOhm on range 0 after calibration
.param vsup={vdd} range=0 code=16 calon=0 rsensor=1k switchtime=1 later=0 latercal=0
.include ../cells/dialrange.spice
.include controls.inc
.include board.inc
.include held.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* the supply current is averaged over five periods, which the default trtol's edge scatter
* does not move, and trtol 1 would cost half as many steps again
.option reltol=1e-4

.control
save v(osc) v(vdd) i(vdd)
tran 1n 2u
let steps_current = length(time)
echo "steps_current = $&steps_current"
rusage tranpoints trantime
let half = v(vdd)[0]/2
meas tran first_edge when v(osc)=$&half rise=3
meas tran last_edge when v(osc)=$&half rise=8
* average over whole periods of the oscillator
meas tran idd_avg avg i(vdd) from=$&first_edge to=$&last_edge
if last_edge > first_edge
  let idd_ua = -idd_avg * 1e6
  echo "idd_ua = $&idd_ua"
end
.endc
.end
