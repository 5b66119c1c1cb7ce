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
rrange0 range0_in range0_a 1k
rrange1 range1_in range1_a 1k
rrange2 range2_in range2_a 1k
rrange3 range3_in range3_a 1k
rtrim0 trim0_in trim0_a 1k
rtrim1 trim1_in trim1_a 1k
rtrim2 trim2_in trim2_a 1k
rtrim3 trim3_in trim3_a 1k
rtrim4 trim4_in trim4_a 1k
rcal cal_in cal_a 1k
xdrive_rsel0 range0_a 0 0 vdig vdig rsel0 sky130_fd_sc_hd__buf_2
xdrive_rsel1 range1_a 0 0 vdig vdig rsel1 sky130_fd_sc_hd__buf_2
xdrive_rsel2 range2_a 0 0 vdig vdig rsel2 sky130_fd_sc_hd__buf_2
xdrive_rsel3 range3_a 0 0 vdig vdig rsel3 sky130_fd_sc_hd__buf_2
xdrive_trim0 trim0_a 0 0 vdig vdig trim0 sky130_fd_sc_hd__buf_2
xdrive_trim1 trim1_a 0 0 vdig vdig trim1 sky130_fd_sc_hd__buf_2
xdrive_trim2 trim2_a 0 0 vdig vdig trim2 sky130_fd_sc_hd__buf_2
xdrive_trim3 trim3_a 0 0 vdig vdig trim3 sky130_fd_sc_hd__buf_2
xdrive_trim4 trim4_a 0 0 vdig vdig trim4 sky130_fd_sc_hd__buf_2
xdrive_cal cal_a 0 0 vdig vdig cal sky130_fd_sc_hd__buf_2

* film and test resistor with the pin loads
rsensor sensor 0 {rsensor}
csensor sensor 0 5p
rtest testpin 0 110k
ctest testpin 0 5p

* converter
xdut vdd 0 vref sensor testpin rsel0 rsel1 rsel2 rsel3 trim0 trim1 trim2 trim3 trim4 cal osc dialrange

* osc into the synchroniser's first flop
xsync clock osc 0 0 vdig vdig sync_q sky130_fd_sc_hd__dfxtp_1
vclock clock 0 0
cosc osc 0 50f
