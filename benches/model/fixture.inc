* controls through kit buffers on the bench's logic supply
* Each control is a level that a dc sweep can step: range 0 to 3, trim code 0 to 31,
* cal 0 or 1, and the film as log10 of its resistance in ohms.
vrange range 0 2
vcode code 0 16
vcal calon 0 0
vlog logohms 0 5
brange0 range0_in 0 v=(v(range) < 0.5 ? 1 : 0)*v(vdig)
brange1 range1_in 0 v=(v(range) > 0.5 && v(range) < 1.5 ? 1 : 0)*v(vdig)
brange2 range2_in 0 v=(v(range) > 1.5 && v(range) < 2.5 ? 1 : 0)*v(vdig)
brange3 range3_in 0 v=(v(range) > 2.5 ? 1 : 0)*v(vdig)
btrim0 trim0_in 0 v=(floor(v(code)+0.5) - 2*floor((v(code)+0.5)/2))*v(vdig)
btrim1 trim1_in 0 v=(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))*v(vdig)
btrim2 trim2_in 0 v=(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))*v(vdig)
btrim3 trim3_in 0 v=(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))*v(vdig)
btrim4 trim4_in 0 v=(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))*v(vdig)
bcal cal_in 0 v=v(calon)*v(vdig)
* pin drivers, the same as the other benches': kit buffers behind 1 kOhm
.include ../drivers.inc

* film and test resistor with the pin loads
* The film is a behavioural resistor whose value follows vlog, so one dc sweep walks a range.
* The plain resistor beside it is open except in the noise runs, because the behavioural one is silent.
bfilm sensor 0 i=v(sensor)*exp(-v(logohms)*2.302585092994046)
rsensor sensor 0 1e15
csensor sensor 0 5p
rtest testpin 0 110k
ctest testpin 0 5p

* converter
xdut vdd 0 vref sensor testpin rsel0 rsel1 rsel2 rsel3 trim0 trim1 trim2 trim3 trim4 cal osc dialrange

* osc into the synchroniser's first flop
xsync clock osc 0 0 vdig vdig sync_q sky130_fd_sc_hd__dfxtp_1
vclock clock 0 0
cosc osc 0 50f

* supplies at the corner
vdd vdd 0 {vsup}
vdig vdig 0 {vsup}
vreference vreference 0 {vref}
rreference vreference vref 1k

* held phase for the operating points
* Each holder sits behind a resistor that the deck opens (1e15 ohm) for a transient. vcapa holds
* capa at mid-ramp and carries its charging current, which hsense copies as a voltage for .noise.
* A ramp runs from about 0.15 V, where the charge that the steering node hands on leaves an empty
* capacitor, to 0.5 V, so mid-ramp is 0.32 V.
* vcapb holds capb at 0 V as its reset does, so the off steering switch leaks as in the oscillator.
vq qlevel 0 {vsup}
rq qlevel xdut.xtimer.q 1
vqb qblevel 0 0
rqb qblevel xdut.xtimer.qb 1
vcapa capalevel 0 0.32
rcapa capalevel xdut.capa 1m
vcapb capblevel 0 0
rcapb capblevel xdut.capb 1m
hsense senseout 0 vcapa 1
rsenseout senseout 0 1k
