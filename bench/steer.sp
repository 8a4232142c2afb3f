steer: codes 0 to 31, back to 0 and one more slot of 0, 2 ns a slot, vctrl 0.6 V
.include $ROOT/netlist/bit_wires.sp
.include $ROOT/netlist/phase_shifter.sp
.include $ROOT/netlist/vga.sp
.include $ROOT/netlist/rx_chain.sp

* SUPPLIES
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd_logic}
Iref 0 iref 100u

* CODE PINS
* Bit j of a counter stepped every 2 ns is a square wave of period 2^(j+1) slots. The pulse count
* stops each one after slot 31, so slots 32 and 33 carry code 0.
Vcode0 drive0 0 pulse(0 {vdd_logic} 2n 50p 50p {2n-50p} 4n 16)
Vcode1 drive1 0 pulse(0 {vdd_logic} 4n 50p 50p {4n-50p} 8n 8)
Vcode2 drive2 0 pulse(0 {vdd_logic} 8n 50p 50p {8n-50p} 16n 4)
Vcode3 drive3 0 pulse(0 {vdd_logic} 16n 50p 50p {16n-50p} 32n 2)
Vcode4 drive4 0 pulse(0 {vdd_logic} 32n 50p 50p {32n-50p} 64n 1)
Rcode4 drive4 code4 500
Rcode3 drive3 code3 500
Rcode2 drive2 code2 500
Rcode1 drive1 code1 500
Rcode0 drive0 code0 500

* GAIN CONTROL
Vctrl drive_ctrl 0 0.6
Rctrl drive_ctrl vctrl 1k

* RF SOURCE AND LOAD
Vrf source 0 dc 0 sin(0 20m 60g 0 0 0)
Rsource source rf_in 50
Rload rf_out 0 50

Xchain rf_in rf_out code4 code3 code2 code1 code0 vctrl iref vdd vdd_logic 0 rx_chain

.control
save v(rf_out)
+ v(xchain.xshifter.xb180.xbit.gate_lp_in) v(xchain.xshifter.xb180.xbit.gate_lp_out) v(xchain.xshifter.xb180.xbit.gate_hp_in) v(xchain.xshifter.xb180.xbit.gate_hp_out)
+ v(xchain.xshifter.xb22p5.xbit.gate_bypass) v(xchain.xshifter.xb22p5.xbit.gate_shunt) v(xchain.xshifter.xb45.xbit.gate_bypass) v(xchain.xshifter.xb45.xbit.gate_shunt)
+ v(xchain.xshifter.xb11p25.xbit.gate_bypass) v(xchain.xshifter.xb11p25.xbit.gate_shunt) v(xchain.xshifter.xb90.xbit.gate_lp_in) v(xchain.xshifter.xb90.xbit.gate_lp_out)
+ v(xchain.xshifter.xb90.xbit.gate_hp_in) v(xchain.xshifter.xb90.xbit.gate_hp_out)
tran 0.5p 68n 0 0.5p
set wr_singlescale
set wr_vecnames
wrdata steer.txt v(rf_out)
+ v(xchain.xshifter.xb180.xbit.gate_lp_in) v(xchain.xshifter.xb180.xbit.gate_lp_out) v(xchain.xshifter.xb180.xbit.gate_hp_in) v(xchain.xshifter.xb180.xbit.gate_hp_out)
+ v(xchain.xshifter.xb22p5.xbit.gate_bypass) v(xchain.xshifter.xb22p5.xbit.gate_shunt) v(xchain.xshifter.xb45.xbit.gate_bypass) v(xchain.xshifter.xb45.xbit.gate_shunt)
+ v(xchain.xshifter.xb11p25.xbit.gate_bypass) v(xchain.xshifter.xb11p25.xbit.gate_shunt) v(xchain.xshifter.xb90.xbit.gate_lp_in) v(xchain.xshifter.xb90.xbit.gate_lp_out)
+ v(xchain.xshifter.xb90.xbit.gate_hp_in) v(xchain.xshifter.xb90.xbit.gate_hp_out)
.endc
.end
