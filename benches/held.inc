* supplies at the corner
vdd vdd 0 {vsup}
vdig vdig 0 {vsup}
vreference vreference 0 {vref}
rreference vreference vref 1k

* phase held for the operating point
* capa sits at mid-ramp so the steering node, and with it the mirror's gate line,
* starts near its mean voltage over a period
.ic v(xdut.xtimer.q)={vsup} v(xdut.xtimer.qb)=0 v(xdut.capa)=0.25 v(xdut.capb)=0
