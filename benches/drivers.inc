* pin drivers: kit buffers on the bench's logic supply behind 1 kOhm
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
