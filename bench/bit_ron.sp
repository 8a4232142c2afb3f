bit_ron: the small bits' step against their switches' Ron, with the gate level stepped about 1.2 V
.include $ROOT/netlist/bit_wires.sp
.include $ROOT/netlist/feed_line.sp
.include $ROOT/netlist/bit_feeds.sp

.param state = 0
.param gate = 1.2

* GATE SUPPLY AND CODE
* The drivers and the reference switch share one gate supply with a real source
* resistance, so its Ron is read at the level the bits' switches see.
Vgate gate_source 0 {gate}
Rgate gate_source rail 2
Vlogic vdd_logic 0 {vdd_logic}
Vcode drive 0 {state*vdd_logic}

* REFERENCE SWITCH
* 10 um as in the kit figures, driven from its drain by a 1 A test current
Xreference sense reference_gate 0 0 sg13_lv_nmos w=10u l=0.13u ng=10
Rreference_gate rail reference_gate 20k
Iprobe 0 sense dc 0 ac 1

* BIT22P5
Rcode_b22p5 drive code_b22p5 500
Xdriver_b22p5 code_b22p5 ctl_b22p5 ctl_n_b22p5 rail 0 switch_driver
Xb22p5 b22p5_in b22p5_out ctl_b22p5 ctl_n_b22p5 0 bit22p5_fed
Vin_b22p5 source_in_b22p5 0 dc 0 ac 1
Rin_b22p5 source_in_b22p5 b22p5_in 50
Rout_b22p5 b22p5_out 0 50

* BIT45
Rcode_b45 drive code_b45 500
Xdriver_b45 code_b45 ctl_b45 ctl_n_b45 rail 0 switch_driver
Xb45 b45_in b45_out ctl_b45 ctl_n_b45 0 bit45_fed
Vin_b45 source_in_b45 0 dc 0 ac 1
Rin_b45 source_in_b45 b45_in 50
Rout_b45 b45_out 0 50

* BIT11P25
Rcode_b11p25 drive code_b11p25 500
Xdriver_b11p25 code_b11p25 ctl_b11p25 ctl_n_b11p25 rail 0 switch_driver
Xb11p25 b11p25_in b11p25_out ctl_b11p25 ctl_n_b11p25 0 bit11p25_fed
Vin_b11p25 source_in_b11p25 0 dc 0 ac 1
Rin_b11p25 source_in_b11p25 b11p25_in 50
Rout_b11p25 b11p25_out 0 50

.control
* GATE LEVELS
* ac1 to ac6 hold 1.164, 1.2 and 1.236 V, each in the reference state and then the shifted one
foreach g 1.164 1.2 1.236
  alterparam gate = $g
  foreach s 0 1
    alterparam state = $s
    reset
    ac lin 1 60g 60g
  end
end
foreach g 1.164 1.2 1.236
  alterparam gate = $g
  reset
  ac lin 1 10g 10g
end

* RON OF THE REFERENCE SWITCH
* ac7 to ac9 at 10 GHz, where the drain capacitance barely loads the real part
let ron_low = real(ac9.v(sense))
let ron_mid = real(ac8.v(sense))
let ron_high = real(ac7.v(sense))
let ron_span_pct = 100*(ron_high - ron_low)/ron_mid
echo "ron_low_ohm = $&ron_low"
echo "ron_mid_ohm = $&ron_mid"
echo "ron_high_ohm = $&ron_high"

* STEP SLOPES
foreach b b22p5 b45 b11p25
  let step_high = 180/pi*ph(ac1.v({$b}_out)/ac2.v({$b}_out))
  let step_mid = 180/pi*ph(ac3.v({$b}_out)/ac4.v({$b}_out))
  let step_low = 180/pi*ph(ac5.v({$b}_out)/ac6.v({$b}_out))
  let slope = (step_high - step_low)/ron_span_pct
  echo "{$b}_step_deg = $&step_mid"
  echo "{$b}_ron_slope_deg_per_pct = $&slope"
end
.endc
.end
