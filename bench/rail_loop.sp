rail_loop: gate rail loop gain broken at sense and fb, at no load, the steering load and 1 mA
.include $ROOT/netlist/bandgap.sp
.include $ROOT/netlist/gate_rail.sp

.param load = 0

* SUPPLY AND RAIL
Vdd vdd 0 {vdd}
Xref vref vdd 0 bandgap
Xrail vref rail sense fb vdd 0 gate_rail
Iload rail 0 {load}

* LOOP BREAK
* fb is a gate, so a voltage injected between it and the divider's tap sees an open
* load, and -v(sense)/v(fb) is the loop gain. The source closes the loop at DC.
Vbreak sense fb dc 0 ac 1

.options method=gear reltol=1e-4

.control
setplot const
let worst_margin = 180
let crossing_steer = 0
let rail_op = 0
let points = 0

* Loads of 0, 0.2 and 1 mA: no load, the steering average and the full load
foreach load_ma 0 0.2 1
  alterparam load = {$load_ma}m
  reset
  op
  let const.rail_op = v(rail)
  ac dec 50 10k 3g

  let gain = -v(sense)/v(fb)
  let gain_db = db(gain)
  let phase = 180/pi*cph(gain)
  let crossing = -1
  let phase_at = 1000
  meas ac crossing when gain_db=0 fall=1
  meas ac phase_at find phase when gain_db=0 fall=1
  let margin = 180 + phase_at
  let crossing_mhz = crossing/1e6

  * A rail off its set point, or a measure that found no crossing, fails the case.
  if abs(const.rail_op - 1.2) > 0.05
    let margin = 0
    let crossing_mhz = 0
  end
  if crossing < 0
    let margin = 0
    let crossing_mhz = 0
  end
  if phase_at > 999
    let margin = 0
    let crossing_mhz = 0
  end

  if $load_ma = 0
    echo "rail_noload_v = $&const.rail_op"
    echo "margin_noload_deg = $&margin"
    echo "crossing_noload_mhz = $&crossing_mhz"
    let const.worst_margin = min(const.worst_margin, margin)
  end
  if $load_ma = 0.2
    echo "rail_steer_v = $&const.rail_op"
    echo "margin_steer_deg = $&margin"
    echo "crossing_steer_mhz = $&crossing_mhz"
    let const.crossing_steer = crossing_mhz
  end
  if $load_ma = 1
    echo "rail_full_v = $&const.rail_op"
    echo "margin_full_deg = $&margin"
    echo "crossing_full_mhz = $&crossing_mhz"
    let const.worst_margin = min(const.worst_margin, margin)
  end
  let const.points = const.points + 1
  destroy all
end

echo "cases_run = $&const.points"
echo "phase_margin_deg = $&const.worst_margin"
echo "crossing_mhz = $&const.crossing_steer"
.endc
.end
