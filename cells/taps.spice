.subckt taps vref vss rsel0 rsel1 rsel2 rsel3 vset vth

* resistor string, 25 kohm units
* w 2 um by 152.5 um for matching, 25 kohm with heads at tt
xr1 vss t1 vss sky130_fd_pr__res_high_po w=2 l=152.5
xr2 t1 t2 vss sky130_fd_pr__res_high_po w=2 l=152.5
xr3 t2 t3 vss sky130_fd_pr__res_high_po w=2 l=152.5
xr4 t3 t4 vss sky130_fd_pr__res_high_po w=2 l=152.5
xr5 t4 t5 vss sky130_fd_pr__res_high_po w=2 l=152.5
xr6 t5 t6 vss sky130_fd_pr__res_high_po w=2 l=152.5
xr7 t6 t7 vss sky130_fd_pr__res_high_po w=2 l=152.5
xr8 t7 t8 vss sky130_fd_pr__res_high_po w=2 l=152.5
xr9 t8 t9 vss sky130_fd_pr__res_high_po w=2 l=152.5
xr10 t9 vth vss sky130_fd_pr__res_high_po w=2 l=152.5
xr11 vth t11 vss sky130_fd_pr__res_high_po w=2 l=152.5
xr12 t11 t12 vss sky130_fd_pr__res_high_po w=2 l=152.5
xr13 t12 t13 vss sky130_fd_pr__res_high_po w=2 l=152.5
xr14 t13 t14 vss sky130_fd_pr__res_high_po w=2 l=152.5
xr15 t14 t15 vss sky130_fd_pr__res_high_po w=2 l=152.5
xr16 t15 t16 vss sky130_fd_pr__res_high_po w=2 l=152.5
xr17 t16 t17 vss sky130_fd_pr__res_high_po w=2 l=152.5
xr18 t17 t18 vss sky130_fd_pr__res_high_po w=2 l=152.5
xr19 t18 t19 vss sky130_fd_pr__res_high_po w=2 l=152.5
xr20 t19 t20 vss sky130_fd_pr__res_high_po w=2 l=152.5
xr21 t20 t21 vss sky130_fd_pr__res_high_po w=2 l=152.5
xr22 t21 t22 vss sky130_fd_pr__res_high_po w=2 l=152.5
xr23 t22 t23 vss sky130_fd_pr__res_high_po w=2 l=152.5
xr24 t23 vref vss sky130_fd_pr__res_high_po w=2 l=152.5

* tap select
xms0 t1 rsel0 vset vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ gm/id 6 at full gate drive, l 0.5 trims off-state leakage at ff_hot
xms1 t2 rsel1 vset vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2 t4 rsel2 vset vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms3 t8 rsel3 vset vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vth decoupling
xcth vth vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* vset decoupling
* The OTA's input gate couples its tail into vset, and with the string's 24 kohm
* behind it that path made the film loop ring up at 3 MHz on range 0.
xcset vset vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* wire loads, 0.1 fF/um, from each tap to its select switch
cw_t1 t1 vss 3f $ 30 um
cw_t2 t2 vss 3f $ 30 um
cw_t4 t4 vss 3f $ 30 um
cw_t8 t8 vss 3f $ 30 um

.ends taps
