steer_short: codes 28 to 31 and back to 0 loaded through the state latch, 2 ns a slot, vctrl 0.6 V
.include $ROOT/netlist/bit_wires.sp
.include $ROOT/netlist/feed_line.sp
.include $ROOT/netlist/bit_feeds.sp
.include $ROOT/netlist/phase_shifter.sp
.include $ROOT/netlist/vga.sp
.include $ROOT/netlist/rx_chain.sp
.include $ROOT/netlist/dahlia_steer.sp

* SUPPLIES
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd_logic}
Iref 0 iref 100u

* CODE PINS
* Slots 0 to 5 hold codes 28, 29, 30, 31, 0 and 0, so the last step toggles every bit.
Vcode4 drive4 0 pwl(0 {vdd_logic} 8n {vdd_logic} 8.05n 0)
Vcode3 drive3 0 pwl(0 {vdd_logic} 8n {vdd_logic} 8.05n 0)
Vcode2 drive2 0 pwl(0 {vdd_logic} 8n {vdd_logic} 8.05n 0)
Vcode1 drive1 0 pwl(0 0 4n 0 4.05n {vdd_logic} 8n {vdd_logic} 8.05n 0)
Vcode0 drive0 0 pwl(0 0 2n 0 2.05n {vdd_logic} 4n {vdd_logic} 4.05n 0 6n 0 6.05n {vdd_logic} 8n {vdd_logic} 8.05n 0)
Rcode4 drive4 code4 500
Rcode3 drive3 code3 500
Rcode2 drive2 code2 500
Rcode1 drive1 code1 500
Rcode0 drive0 code0 500

* LATCH CONTROL
* Reset clears the flip-flops for the first 0.25 ns, and the first load edge at 0.75 ns takes
* code 28 inside slot 0, 0.5 ns after the reset ends, which clears the slow corner's recovery.
Vreset drive_reset 0 pwl(0 0 0.25n 0 0.3n {vdd_logic})
Vload drive_load 0 pulse(0 {vdd_logic} 0.75n 50p 50p {1n-50p} 2n)
Rreset drive_reset rst_n 500
Rlatch_load drive_load load 500

* GAIN CONTROL
Vctrl drive_ctrl 0 0.6
Rctrl drive_ctrl vctrl 1k

* RF SOURCE AND LOAD
Vrf source 0 dc 0 sin(0 20m 60g 0 0 0)
Rsource source rf_in 50
Rload rf_out 0 50

Xtop rf_in rf_out code4 code3 code2 code1 code0 load rst_n vctrl iref vdd vdd_logic 0 dahlia_steer

.control
save v(rf_out) v(xtop.xchain.xshifter.rail)
+ v(xtop.xchain.xshifter.xb180.xbit.xbit.gate_lp_in) v(xtop.xchain.xshifter.xb180.xbit.xbit.gate_lp_out) v(xtop.xchain.xshifter.xb180.xbit.xbit.gate_hp_in) v(xtop.xchain.xshifter.xb180.xbit.xbit.gate_hp_out)
+ v(xtop.xchain.xshifter.xb22p5.xbit.xbit.gate_bypass) v(xtop.xchain.xshifter.xb22p5.xbit.xbit.gate_shunt) v(xtop.xchain.xshifter.xb45.xbit.xbit.gate_bypass) v(xtop.xchain.xshifter.xb45.xbit.xbit.gate_shunt)
+ v(xtop.xchain.xshifter.xb11p25.xbit.xbit.gate_bypass) v(xtop.xchain.xshifter.xb11p25.xbit.xbit.gate_shunt) v(xtop.xchain.xshifter.xb90.xbit.xbit.gate_lp_in) v(xtop.xchain.xshifter.xb90.xbit.xbit.gate_lp_out)
+ v(xtop.xchain.xshifter.xb90.xbit.xbit.gate_hp_in) v(xtop.xchain.xshifter.xb90.xbit.xbit.gate_hp_out)
tran 0.5p 12n 0 0.5p
set wr_singlescale
set wr_vecnames
wrdata steer_short.txt v(rf_out) v(xtop.xchain.xshifter.rail)
+ v(xtop.xchain.xshifter.xb180.xbit.xbit.gate_lp_in) v(xtop.xchain.xshifter.xb180.xbit.xbit.gate_lp_out) v(xtop.xchain.xshifter.xb180.xbit.xbit.gate_hp_in) v(xtop.xchain.xshifter.xb180.xbit.xbit.gate_hp_out)
+ v(xtop.xchain.xshifter.xb22p5.xbit.xbit.gate_bypass) v(xtop.xchain.xshifter.xb22p5.xbit.xbit.gate_shunt) v(xtop.xchain.xshifter.xb45.xbit.xbit.gate_bypass) v(xtop.xchain.xshifter.xb45.xbit.xbit.gate_shunt)
+ v(xtop.xchain.xshifter.xb11p25.xbit.xbit.gate_bypass) v(xtop.xchain.xshifter.xb11p25.xbit.xbit.gate_shunt) v(xtop.xchain.xshifter.xb90.xbit.xbit.gate_lp_in) v(xtop.xchain.xshifter.xb90.xbit.xbit.gate_lp_out)
+ v(xtop.xchain.xshifter.xb90.xbit.xbit.gate_hp_in) v(xtop.xchain.xshifter.xb90.xbit.xbit.gate_hp_out)
.endc
.end
