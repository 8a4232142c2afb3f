steer_segment: one segment of the code ramp loaded through the state latch after a reset slot, 2 ns a slot, vctrl 0.6 V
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
* The sources Vcode0 to Vcode4 on drive0 to drive4 are written ahead of this deck by
* bench/steer_segments.py, each segment with its own codes.
Rcode4 drive4 code4 500
Rcode3 drive3 code3 500
Rcode2 drive2 code2 500
Rcode1 drive1 code1 500
Rcode0 drive0 code0 500

* LATCH CONTROL
* Reset holds the flip-flops at code 0 for the first ns, so the run never starts from whatever
* state the operating point leaves. Load rises 0.5 ns after each code change, which keeps the
* slow corner's setup of about 0.19 ns clear. The segment's first code is on the pins from the
* start and is taken by the load edge at 2.5 ns, as code 1 is in the full ramp.
Vreset drive_reset 0 pwl(0 0 1n 0 1.05n {vdd_logic})
Vload drive_load 0 pulse(0 {vdd_logic} 0.5n 50p 50p {1n-50p} 2n)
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
set num_threads=1
save v(rf_out) v(xtop.xchain.xshifter.rail)
+ v(xtop.xchain.xshifter.xb180.xbit.xbit.gate_lp_in) v(xtop.xchain.xshifter.xb180.xbit.xbit.gate_lp_out) v(xtop.xchain.xshifter.xb180.xbit.xbit.gate_hp_in) v(xtop.xchain.xshifter.xb180.xbit.xbit.gate_hp_out)
+ v(xtop.xchain.xshifter.xb22p5.xbit.xbit.gate_bypass) v(xtop.xchain.xshifter.xb22p5.xbit.xbit.gate_shunt) v(xtop.xchain.xshifter.xb45.xbit.xbit.gate_bypass) v(xtop.xchain.xshifter.xb45.xbit.xbit.gate_shunt)
+ v(xtop.xchain.xshifter.xb11p25.xbit.xbit.gate_bypass) v(xtop.xchain.xshifter.xb11p25.xbit.xbit.gate_shunt) v(xtop.xchain.xshifter.xb90.xbit.xbit.gate_lp_in) v(xtop.xchain.xshifter.xb90.xbit.xbit.gate_lp_out)
+ v(xtop.xchain.xshifter.xb90.xbit.xbit.gate_hp_in) v(xtop.xchain.xshifter.xb90.xbit.xbit.gate_hp_out)
* The record stops 2.5 ns into the last code's slot, where the next load edge would be, so its
* window must close as early as every other slot's.
tran 0.5p 20.5n 0 0.5p
set wr_singlescale
set wr_vecnames
wrdata steer.txt v(rf_out) v(xtop.xchain.xshifter.rail)
+ v(xtop.xchain.xshifter.xb180.xbit.xbit.gate_lp_in) v(xtop.xchain.xshifter.xb180.xbit.xbit.gate_lp_out) v(xtop.xchain.xshifter.xb180.xbit.xbit.gate_hp_in) v(xtop.xchain.xshifter.xb180.xbit.xbit.gate_hp_out)
+ v(xtop.xchain.xshifter.xb22p5.xbit.xbit.gate_bypass) v(xtop.xchain.xshifter.xb22p5.xbit.xbit.gate_shunt) v(xtop.xchain.xshifter.xb45.xbit.xbit.gate_bypass) v(xtop.xchain.xshifter.xb45.xbit.xbit.gate_shunt)
+ v(xtop.xchain.xshifter.xb11p25.xbit.xbit.gate_bypass) v(xtop.xchain.xshifter.xb11p25.xbit.xbit.gate_shunt) v(xtop.xchain.xshifter.xb90.xbit.xbit.gate_lp_in) v(xtop.xchain.xshifter.xb90.xbit.xbit.gate_lp_out)
+ v(xtop.xchain.xshifter.xb90.xbit.xbit.gate_hp_in) v(xtop.xchain.xshifter.xb90.xbit.xbit.gate_hp_out)
.endc
.end
