* calibration logic through d_cosim, its clock, reset and pin drivers
* the deck adds the .model line of the logic with the path of its compiled design
.param release=1u
aclock 0 d_clk clock
.model clock d_osc cntl_array=[-1 1] freq_array=[50meg 50meg] duty_cycle=0.5 init_phase=0 rise_delay=10p fall_delay=10p

* reset held from t = 0, because d_cosim starts its outputs at 0
vreset reset 0 pwl(0 0 {release} 0 {release+1n} {vsup})
vrange1 host_range1 0 {vsup}
vrange0 host_range0 0 0
alogic_in [reset osc host_range1 host_range0] [d_rst_n d_osc d_range1 d_range0] logic_in
.model logic_in adc_bridge in_low={0.5*vsup} in_high={0.5*vsup} rise_delay=10p fall_delay=10p

alogic [d_rst_n d_clk d_osc d_range1 d_range0] [d_done d_err d_cal d_rsel3 d_rsel2 d_rsel1 d_rsel0 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] logic

alogic_out [d_done d_err d_cal d_rsel3 d_rsel2 d_rsel1 d_rsel0 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0]
+ [done err cal_in range3_in range2_in range1_in range0_in trim4_in trim3_in trim2_in trim1_in trim0_in] logic_out
.model logic_out dac_bridge out_low=0 out_high={vsup} t_rise=100p t_fall=100p

.include drivers.inc
