* controls through kit buffers on the bench's logic supply
brange0 range0_in 0 v={range==0 ? 1 : 0}*v(vdig)
brange1 range1_in 0 v={range==1 ? 1 : 0}*v(vdig)
brange2 range2_in 0 v={range==2 ? 1 : 0}*v(vdig)
brange3 range3_in 0 v={range==3 ? 1 : 0}*v(vdig)
btrim0 trim0_in 0 v={code-2*floor(code/2)}*v(vdig)
btrim1 trim1_in 0 v={floor(code/2)-2*floor(code/4)}*v(vdig)
btrim2 trim2_in 0 v={floor(code/4)-2*floor(code/8)}*v(vdig)
btrim3 trim3_in 0 v={floor(code/8)-2*floor(code/16)}*v(vdig)
btrim4 trim4_in 0 v={floor(code/16)-2*floor(code/32)}*v(vdig)
bcal cal_in 0 v={calon}*v(vdig)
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
