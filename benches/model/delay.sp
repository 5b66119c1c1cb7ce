model bench: loop delay of the timer over the ramp slopes
.include @HEADER@
.include @NETLIST@
.param vsup={vdd}
.include @ROOT@/cells/dialrange.spice
.include @ROOT@/benches/model/fixture.inc
.include @CELLS@

.control
* noopiter and KLU, as in the calibration deck
* At the default trtol of 7 a step of a 300th of a half-period read capa's half 0.4% short
* against a 1500th. At trtol 1 a 200th reads the same period as the 1500th within 0.01%.
option klu noopiter trtol=1
save i(vcapa) v(xdut.cha) v(xdut.chb) @m.xdut.xtimer.xmresa.msky130_fd_pr__nfet_01v8[id]
@POINTS@
.endc
.end
