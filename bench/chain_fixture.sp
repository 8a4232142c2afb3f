* Chain with its supplies, code pins and gain control, set by .params
.include $ROOT/netlist/bit_wires.sp
.include $ROOT/netlist/feed_line.sp
.include $ROOT/netlist/bit_feeds.sp
.include $ROOT/netlist/phase_shifter.sp
.include $ROOT/netlist/vga.sp
.include $ROOT/netlist/rx_chain.sp

.param code = 0
.param vctrl_mv = 600

* SUPPLIES
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd_logic}
Iref 0 iref 100u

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

* GAIN CONTROL
Vctrl drive_ctrl 0 {vctrl_mv/1000}
Rctrl drive_ctrl vctrl 1k

Xchain rf_in rf_out code4 code3 code2 code1 code0 vctrl iref vdd 0 rx_chain
