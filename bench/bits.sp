bits: each bit alone with its feed lines between 50 ohm terminations, in both states
.include $ROOT/netlist/bit_wires.sp
.include $ROOT/netlist/feed_line.sp
.include $ROOT/netlist/bit_feeds.sp

.param state = 0
.param forward = 1

* SUPPLY AND CODE
* The drivers sit on the gate rail, as in the phase shifter.
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd_logic}
Xreference vref vdd 0 bandgap
Xrail vref rail sense sense vdd 0 gate_rail
Vcode drive 0 {state*vdd_logic}

* BIT180
Rcode_b180 drive code_b180 500
Xdriver_b180 code_b180 ctl_b180 ctl_n_b180 rail 0 switch_driver
Xb180 b180_in b180_out ctl_b180 ctl_n_b180 0 bit180_fed
Vin_b180 source_in_b180 0 dc 0 ac {forward}
Rin_b180 source_in_b180 b180_in 50
Vout_b180 source_out_b180 0 dc 0 ac {1-forward}
Rout_b180 source_out_b180 b180_out 50

* BIT22P5
Rcode_b22p5 drive code_b22p5 500
Xdriver_b22p5 code_b22p5 ctl_b22p5 ctl_n_b22p5 rail 0 switch_driver
Xb22p5 b22p5_in b22p5_out ctl_b22p5 ctl_n_b22p5 0 bit22p5_fed
Vin_b22p5 source_in_b22p5 0 dc 0 ac {forward}
Rin_b22p5 source_in_b22p5 b22p5_in 50
Vout_b22p5 source_out_b22p5 0 dc 0 ac {1-forward}
Rout_b22p5 source_out_b22p5 b22p5_out 50

* BIT45
Rcode_b45 drive code_b45 500
Xdriver_b45 code_b45 ctl_b45 ctl_n_b45 rail 0 switch_driver
Xb45 b45_in b45_out ctl_b45 ctl_n_b45 0 bit45_fed
Vin_b45 source_in_b45 0 dc 0 ac {forward}
Rin_b45 source_in_b45 b45_in 50
Vout_b45 source_out_b45 0 dc 0 ac {1-forward}
Rout_b45 source_out_b45 b45_out 50

* BIT11P25
Rcode_b11p25 drive code_b11p25 500
Xdriver_b11p25 code_b11p25 ctl_b11p25 ctl_n_b11p25 rail 0 switch_driver
Xb11p25 b11p25_in b11p25_out ctl_b11p25 ctl_n_b11p25 0 bit11p25_fed
Vin_b11p25 source_in_b11p25 0 dc 0 ac {forward}
Rin_b11p25 source_in_b11p25 b11p25_in 50
Vout_b11p25 source_out_b11p25 0 dc 0 ac {1-forward}
Rout_b11p25 source_out_b11p25 b11p25_out 50

* BIT90
Rcode_b90 drive code_b90 500
Xdriver_b90 code_b90 ctl_b90 ctl_n_b90 rail 0 switch_driver
Xb90 b90_in b90_out ctl_b90 ctl_n_b90 0 bit90_fed
Vin_b90 source_in_b90 0 dc 0 ac {forward}
Rin_b90 source_in_b90 b90_in 50
Vout_b90 source_out_b90 0 dc 0 ac {1-forward}
Rout_b90 source_out_b90 b90_out 50

.control
* ac1 and ac2 hold the reference state, ac3 and ac4 the shifted one, each driven from in, then from out
foreach s 0 1
  alterparam state = $s
  foreach f 1 0
    alterparam forward = $f
    reset
    ac lin 8 57g 64g
  end
end

* 60 GHz is the fourth point
compose nominal values 180 22.5 45 11.25 90
let index = 0
let error_sum = 0
foreach b b180 b22p5 b45 b11p25 b90
  let through_ref = 2*ac1.v({$b}_out)
  let through_set = 2*ac3.v({$b}_out)
  let lag = 180/pi*ph(through_ref[3]/through_set[3])
  if lag < -90
    let lag = lag + 360
  end

  * error wrapped into -180 to 180 deg, at 60 GHz and over the band
  let error = lag - nominal[index]
  let band_lag = 180/pi*ph(through_ref/through_set)
  let band_error = band_lag - nominal[index]
  let band_error = band_error - 360*floor((band_error + 180)/360)
  let band_error = vecmax(abs(band_error))
  let error_sum = error_sum + error
  let index = index + 1

  let loss_ref = -db(through_ref[3])
  let loss_set = -db(through_set[3])
  let loss_difference = abs(loss_ref - loss_set)
  let match = vecmax(db(2*ac1.v({$b}_in) - 1))
  let match = max(match, vecmax(db(2*ac2.v({$b}_out) - 1)))
  let match = max(match, vecmax(db(2*ac3.v({$b}_in) - 1)))
  let match = max(match, vecmax(db(2*ac4.v({$b}_out) - 1)))
  echo "{$b}_phase_deg = $&lag"
  echo "{$b}_error_deg = $&error"
  echo "{$b}_band_error_deg = $&band_error"
  echo "{$b}_loss_ref_db = $&loss_ref"
  echo "{$b}_loss_set_db = $&loss_set"
  echo "{$b}_loss_difference_db = $&loss_difference"
  echo "{$b}_match_db = $&match"
end
echo "error_sum_deg = $&error_sum"
.endc
.end
