model bench: mirror ratio, film voltage and leakage of every range at one code, and current noise
.include @HEADER@
.include @NETLIST@
.param vsup={vdd}
.include @ROOT@/cells/dialrange.spice
.include @ROOT@/benches/model/fixture.inc
.include @CELLS@

.control
* noopiter and KLU, as in the calibration deck
option klu noopiter
save all @m.xdut.xtimer.xmresa.msky130_fd_pr__nfet_01v8[id]
alter vcode dc = @CODE@
@POINTS@

* capacitor current noise at 10 R0 of every range, with a plain resistor as the film
option sparse
alter vlog dc = 20
alter vreference ac = 1
@NOISE@
.endc
.end
