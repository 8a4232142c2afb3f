shifter: the phase shifter alone between 50 ohm ports, 32 codes driven through 500 ohm
.include $ROOT/netlist/bit_wires.sp
.include $ROOT/netlist/feed_line.sp
.include $ROOT/netlist/bit_feeds.sp
.include $ROOT/netlist/phase_shifter.sp

.param code = 0

* SUPPLIES
Vdd vdd 0 {vdd}

* CODE PINS
Vcode4 drive4 0 {vdd_logic*(floor(code/16) - 2*floor(code/32))}
Vcode3 drive3 0 {vdd_logic*(floor(code/8) - 2*floor(code/16))}
Vcode2 drive2 0 {vdd_logic*(floor(code/4) - 2*floor(code/8))}
Vcode1 drive1 0 {vdd_logic*(floor(code/2) - 2*floor(code/4))}
Vcode0 drive0 0 {vdd_logic*(code - 2*floor(code/2))}
Rcode4 drive4 code4 500
Rcode3 drive3 code3 500
Rcode2 drive2 code2 500
Rcode1 drive1 code1 500
Rcode0 drive0 code0 500

Xshifter rf_in rf_out code4 code3 code2 code1 code0 vdd 0 phase_shifter

* PORTS
Vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50
.csparam Rbase=50

.control
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $k
  reset
  sp lin 8 57g 64g
  wrs2p shifter_{$k}.s2p
  destroy all
end
.endc
.end
