model_bit: one bit through its switch driver, between 50 ohm ports, in both states
.include $ROOT/netlist/bit_wires.sp
.include $ROOT/netlist/feed_line.sp
.include $ROOT/netlist/bit_feeds.sp

.param state = 0

* SUPPLY AND CODE
* The driver sits on the gate rail, as in the phase shifter.
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd_logic}
Xreference vref vdd 0 bandgap
Xrail vref rail sense sense vdd 0 gate_rail
Vcode drive 0 {state*vdd_logic}
Rcode drive code 500
Xdriver code ctl ctl_n rail 0 switch_driver

* BIT
* bit_under_test is defined by the command around this deck, as one wrapped or bare bit.
Xbit in out ctl ctl_n 0 bit_under_test

* PORTS
Vport1 in 0 dc 0 ac 1 portnum 1 z0 50
Vport2 out 0 dc 0 ac 0 portnum 2 z0 50
.csparam Rbase=50

.control
set num_threads=1
foreach s 0 1
  alterparam state = $s
  reset
  sp lin 8 57g 64g
  wrs2p bit_{$s}.s2p
  destroy all
end
.endc
.end
