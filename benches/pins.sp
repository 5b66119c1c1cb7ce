whole circuit with a shorted and an open sensor pin
.param vsup={vdd} range=0 code=16 calon=0 rsensor=1 switchtime=1 later=0 latercal=0
.include ../cells/dialrange.spice
.include controls.inc
.include board.inc
.include held.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.control
save v(osc) v(vdd) i(vdd)

* shorted pin, 1 Ohm, on range 0 and range 3
foreach short_range 0 3
  alterparam range = $short_range
  reset
  tran 0.05n 1u
  let steps = length(time)
  echo "steps_short_r$short_range = $&steps"
  rusage tranpoints trantime
  let half = v(vdd)[0]/2
  let first_edge = -1
  let last_edge = -1
  meas tran first_edge when v(osc)=$&half rise=2 from=0.2u
  meas tran last_edge when v(osc)=$&half rise=6 from=0.2u
  if last_edge > first_edge
    if first_edge > 0
      let short_mhz = 4 / (last_edge - first_edge) / 1e6
      meas tran short_idd avg i(vdd) from=$&first_edge to=$&last_edge
      let short_ma = -short_idd * 1e3
      echo "short_mhz_r$short_range = $&short_mhz"
      echo "short_idd_ma_r$short_range = $&short_ma"
    end
  end
end

* open pin on range 3: count the edges after the first microsecond
alterparam range = 3
alterparam rsensor = 1e12
reset
tran 2n 4u
let steps_open = length(time)
echo "steps_open = $&steps_open"
rusage tranpoints trantime
let half = v(vdd)[0]/2
let crossings = 0
let level = v(osc)
let count = length(level)
let index = 1
let above = 0
if level[0] > half
  let above = 1
end
while index < count
  if level[index] > half
    if above = 0
      if time[index] > 1u
        let crossings = crossings + 1
      end
    end
    let above = 1
  else
    let above = 0
  end
  let index = index + 1
end
let osc_final = level[count - 1]
echo "open_rising_edges = $&crossings"
echo "open_osc_v = $&osc_final"
.endc
.end
