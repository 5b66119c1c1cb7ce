whole circuit supply current with 1 kOhm on range 0 after calibration
.param vsup={vdd} range=0 code=16 calon=0 rsensor=1k
.include ../cells/dialrange.spice
.include fixture.inc
.include held.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.control
save v(osc) i(vdd)
tran 0.2n 2u
meas tran osc_edges trig v(osc) val={vdd/2} rise=3 targ v(osc) val={vdd/2} rise=8
meas tran idd_avg avg i(vdd) from=1u to=2u
if osc_edges > 0
  let idd_ua = -idd_avg * 1e6
  echo "idd_ua = $&idd_ua"
end
.endc
.end
