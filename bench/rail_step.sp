rail_step: gate rail droop under the five drivers, all-bits toggle and the 32-code ramp
.include $ROOT/netlist/bit_wires.sp
.include $ROOT/netlist/feed_line.sp
.include $ROOT/netlist/bit_feeds.sp
.include $ROOT/netlist/phase_shifter.sp

.param toggle_v = 1.2
.param ramp_v = 0

* SUPPLY AND PHASE SHIFTER
* The rail, its drivers and the bits they load are the phase shifter's own.
Vdd vdd 0 {vdd}
Rin in 0 50
Rout out 0 50
Xshifter in out code4 code3 code2 code1 code0 vdd 0 phase_shifter

* CODE PINS
* Each pin is the sum of a toggle source and a ramp source, and the run sets one of
* them to zero. The toggle takes all five bits from 00000 to 11111 at 20 ns and back
* at 50 ns. The ramp steps codes 0 to 31 every 2 ns from 20 ns and holds 31.
Vtoggle4 drive4 ramp4 pulse(0 {toggle_v} 20n 50p 50p 30n 200n)
Vtoggle3 drive3 ramp3 pulse(0 {toggle_v} 20n 50p 50p 30n 200n)
Vtoggle2 drive2 ramp2 pulse(0 {toggle_v} 20n 50p 50p 30n 200n)
Vtoggle1 drive1 ramp1 pulse(0 {toggle_v} 20n 50p 50p 30n 200n)
Vtoggle0 drive0 ramp0 pulse(0 {toggle_v} 20n 50p 50p 30n 200n)
Vramp0 ramp0 0 pwl(0 0 22n 0 22.05n {ramp_v} 24n {ramp_v} 24.05n 0 26n 0 26.05n {ramp_v} 28n {ramp_v}
+ 28.05n 0 30n 0 30.05n {ramp_v} 32n {ramp_v} 32.05n 0 34n 0 34.05n {ramp_v} 36n {ramp_v}
+ 36.05n 0 38n 0 38.05n {ramp_v} 40n {ramp_v} 40.05n 0 42n 0 42.05n {ramp_v} 44n {ramp_v}
+ 44.05n 0 46n 0 46.05n {ramp_v} 48n {ramp_v} 48.05n 0 50n 0 50.05n {ramp_v} 52n {ramp_v}
+ 52.05n 0 54n 0 54.05n {ramp_v} 56n {ramp_v} 56.05n 0 58n 0 58.05n {ramp_v} 60n {ramp_v}
+ 60.05n 0 62n 0 62.05n {ramp_v} 64n {ramp_v} 64.05n 0 66n 0 66.05n {ramp_v} 68n {ramp_v}
+ 68.05n 0 70n 0 70.05n {ramp_v} 72n {ramp_v} 72.05n 0 74n 0 74.05n {ramp_v} 76n {ramp_v}
+ 76.05n 0 78n 0 78.05n {ramp_v} 80n {ramp_v} 80.05n 0 82n 0 82.05n {ramp_v})
Vramp1 ramp1 0 pwl(0 0 24n 0 24.05n {ramp_v} 28n {ramp_v} 28.05n 0 32n 0 32.05n {ramp_v} 36n {ramp_v}
+ 36.05n 0 40n 0 40.05n {ramp_v} 44n {ramp_v} 44.05n 0 48n 0 48.05n {ramp_v} 52n {ramp_v}
+ 52.05n 0 56n 0 56.05n {ramp_v} 60n {ramp_v} 60.05n 0 64n 0 64.05n {ramp_v} 68n {ramp_v}
+ 68.05n 0 72n 0 72.05n {ramp_v} 76n {ramp_v} 76.05n 0 80n 0 80.05n {ramp_v})
Vramp2 ramp2 0 pwl(0 0 28n 0 28.05n {ramp_v} 36n {ramp_v} 36.05n 0 44n 0 44.05n {ramp_v} 52n {ramp_v}
+ 52.05n 0 60n 0 60.05n {ramp_v} 68n {ramp_v} 68.05n 0 76n 0 76.05n {ramp_v})
Vramp3 ramp3 0 pwl(0 0 36n 0 36.05n {ramp_v} 52n {ramp_v} 52.05n 0 68n 0 68.05n {ramp_v})
Vramp4 ramp4 0 pwl(0 0 52n 0 52.05n {ramp_v})
Rcode4 drive4 code4 500
Rcode3 drive3 code3 500
Rcode2 drive2 code2 500
Rcode1 drive1 code1 500
Rcode0 drive0 code0 500

.options method=gear reltol=1e-4
.save v(xshifter.rail)

.control
setplot const
let worst = 0

* Sequence 1 is the all-bits toggle, 2 the ramp
foreach sequence 1 2
  if $sequence = 1
    alterparam toggle_v = 1.2
    alterparam ramp_v = 0
  else
    alterparam toggle_v = 0
    alterparam ramp_v = 1.2
  end
  reset
  tran 2p 100n 0 5p
  let before = -1
  let lowest = 10
  meas tran before find v(xshifter.rail) at=19n
  meas tran lowest min v(xshifter.rail) from=19n to=100n
  let droop = 1000*(before - lowest)

  * A rail that starts off its set point, or a failed measure, fails the figure.
  if abs(before - 1.2) > 0.05
    let droop = 999
  end
  if $sequence = 1
    echo "rail_toggle_v = $&before"
    echo "droop_toggle_mv = $&droop"
  else
    echo "rail_ramp_v = $&before"
    echo "droop_ramp_mv = $&droop"
  end
  let const.worst = max(const.worst, droop)
  destroy all
end

echo "droop_mv = $&const.worst"
.endc
.end
