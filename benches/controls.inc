* controls through kit buffers on the bench's logic supply
* range and cal ramp to later and latercal over 1 ns at switchtime
.param select0={range==0 ? 1 : 0} select1={range==1 ? 1 : 0} select2={range==2 ? 1 : 0} select3={range==3 ? 1 : 0}
.param after0={later==0 ? 1 : 0} after1={later==1 ? 1 : 0} after2={later==2 ? 1 : 0} after3={later==3 ? 1 : 0}
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)} bit4={floor(code/16)-2*floor(code/32)}
brange0 range0_in 0 v=({select0}+({after0}-{select0})*min(max((time-{switchtime})/1e-9,0),1))*v(vdig)
brange1 range1_in 0 v=({select1}+({after1}-{select1})*min(max((time-{switchtime})/1e-9,0),1))*v(vdig)
brange2 range2_in 0 v=({select2}+({after2}-{select2})*min(max((time-{switchtime})/1e-9,0),1))*v(vdig)
brange3 range3_in 0 v=({select3}+({after3}-{select3})*min(max((time-{switchtime})/1e-9,0),1))*v(vdig)
btrim0 trim0_in 0 v={bit0}*v(vdig)
btrim1 trim1_in 0 v={bit1}*v(vdig)
btrim2 trim2_in 0 v={bit2}*v(vdig)
btrim3 trim3_in 0 v={bit3}*v(vdig)
btrim4 trim4_in 0 v={bit4}*v(vdig)
bcal cal_in 0 v=({calon}+({latercal}-{calon})*min(max((time-{switchtime})/1e-9,0),1))*v(vdig)
.include drivers.inc
