whole circuit from a 10 us supply ramp while calibrating at 110 kOhm
.param vsup={vdd} range=2 code=16 calon=1 rsensor=1meg capstart=0 held=0 preset=0 switchtime=1 later=0 latercal=0
.include ../cells/dialrange.spice
.include controls.inc
.include board.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* the default trtol: at trtol 1 this deck took 88,047 steps at tt, as many as at 0.4 ns before
.option reltol=1e-4

vdd vdd 0 pwl(0 {held*vsup} 10u {vsup})
vdig vdig 0 pwl(0 {held*vsup} 10u {vsup})
vreference vreference 0 pwl(0 {held*vref} 10u {vref})
rreference vreference vref 1k

.ic v(xdut.capa)={capstart} v(xdut.capb)={capstart} v(xdut.xtimer.q)={preset*vsup} v(xdut.xtimer.qb)=0

.control
* core current as the drop on the beta multiplier resistor
save v(osc) v(xdut.xbias.vr)
tran 1n 16.5u uic
wrdata startup_zero.dat v(osc)
wrdata startup_bias.dat v(xdut.xbias.vr)
let steps_zero = length(time)
echo "steps_zero = $&steps_zero"
rusage tranpoints trantime

* supply up and both capacitors above the threshold, latch unset
* both comparators then assert at once as soon as the bias runs
alterparam capstart=0.7
alterparam held=1
reset
save v(osc)
tran 1n 16.5u uic
wrdata startup_high.dat v(osc)
let steps_high = length(time)
echo "steps_high = $&steps_high"
rusage tranpoints trantime

* final period from the operating point at full supply, phase held
alterparam capstart=0
alterparam preset=1
reset
tran 1n 3u
wrdata startup_final.dat v(osc)
let steps_final = length(time)
echo "steps_final = $&steps_final"
rusage tranpoints trantime
.endc
.end
