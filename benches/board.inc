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
