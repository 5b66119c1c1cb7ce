range gains against range 2 at the mid-decade resistors
.param vsup={vdd} range=0 code=16 calon=0 rsensor=3162.3 switchtime=1 later=0 latercal=0
.include ../cells/dialrange.spice
.include controls.inc
.include board.inc
.include held.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* capa held at mid-ramp for the operating point
* The .ic lines hold the phase only in a transient, and the latch is bistable with both
* capacitors below the threshold, so a nodeset picks q high for the plain op.
.nodeset v(xdut.xtimer.q)={vsup} v(xdut.xtimer.qb)=0
vcapa xdut.capa 0 0.25

.control
save v(vdd) v(sensor) v(xdut.cha) v(xdut.chb) i(vcapa)

* mid-decade films and the nominal gain k_r V_r of each range
compose films values 3162.3 31623 316230 3162300
compose nominal values 0.005 0.05 0.5 5
let gains = vector(4)
let found = 0
let index = 0

while index < 4
  let film = films[index]
  alterparam range = $&index
  alterparam rsensor = $&film
  reset
  op
  let steering = v(xdut.cha) - v(xdut.chb)
  let film_current = v(sensor)/film
  let capacitor_current = i(vcapa)
  if steering > 0.5*v(vdd)
    if film_current > 0
      if capacitor_current > 0
        let gain = v(sensor)*capacitor_current/film_current
        let gains[index] = gain
        echo "gain_r$&index = $&gain"
        let found = found + 1
      end
    end
  end
  let index = index + 1
end

* each range against range 2, both taken from the same mismatch sample
if found = 4
  foreach other 0 1 3
    let deviation = 100*(gains[$other]/(gains[2]*nominal[$other]/nominal[2]) - 1)
    echo "gain_pct_r$other = $&deviation"
  end
end
.endc

.end
