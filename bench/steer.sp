steer: codes 0 to 31 loaded through the state latch, back to 0 and one more slot of 0, 2 ns a slot, vctrl 0.6 V
.include $ROOT/netlist/bit_wires.sp
.include $ROOT/netlist/phase_shifter.sp
.include $ROOT/netlist/vga.sp
.include $ROOT/netlist/rx_chain.sp
.include $ROOT/netlist/dahlia_steer.sp

* SUPPLIES
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd_logic}
Iref 0 iref 100u

* CODE PINS
* Bit j of a counter stepped every 2 ns is a square wave of period 2^(j+1) slots, so bits 1 to 4
* are plain pulses, low again in slots 32 and 33. Bit 0 is a PWL because a pulse train cut off
* by its count stopped the transient with a timestep too small at its last edge.
Vcode0 drive0 0 pwl(0 0
+ 2n 0 2.05n {vdd_logic} 4n {vdd_logic} 4.05n 0 6n 0 6.05n {vdd_logic} 8n {vdd_logic} 8.05n 0 10n 0 10.05n {vdd_logic} 12n {vdd_logic} 12.05n 0 14n 0 14.05n {vdd_logic} 16n {vdd_logic} 16.05n 0
+ 18n 0 18.05n {vdd_logic} 20n {vdd_logic} 20.05n 0 22n 0 22.05n {vdd_logic} 24n {vdd_logic} 24.05n 0 26n 0 26.05n {vdd_logic} 28n {vdd_logic} 28.05n 0 30n 0 30.05n {vdd_logic} 32n {vdd_logic} 32.05n 0
+ 34n 0 34.05n {vdd_logic} 36n {vdd_logic} 36.05n 0 38n 0 38.05n {vdd_logic} 40n {vdd_logic} 40.05n 0 42n 0 42.05n {vdd_logic} 44n {vdd_logic} 44.05n 0 46n 0 46.05n {vdd_logic} 48n {vdd_logic} 48.05n 0
+ 50n 0 50.05n {vdd_logic} 52n {vdd_logic} 52.05n 0 54n 0 54.05n {vdd_logic} 56n {vdd_logic} 56.05n 0 58n 0 58.05n {vdd_logic} 60n {vdd_logic} 60.05n 0 62n 0 62.05n {vdd_logic} 64n {vdd_logic} 64.05n 0)
Vcode1 drive1 0 pulse(0 {vdd_logic} 4n 50p 50p {4n-50p} 8n)
Vcode2 drive2 0 pulse(0 {vdd_logic} 8n 50p 50p {8n-50p} 16n)
Vcode3 drive3 0 pulse(0 {vdd_logic} 16n 50p 50p {16n-50p} 32n)
Vcode4 drive4 0 pulse(0 {vdd_logic} 32n 50p 50p {32n-50p} 64n)

Rcode4 drive4 code4 500
Rcode3 drive3 code3 500
Rcode2 drive2 code2 500
Rcode1 drive1 code1 500
Rcode0 drive0 code0 500

* LATCH CONTROL
* Reset holds the flip-flops at code 0 for the first ns, so the run never starts from whatever
* state the operating point leaves. Load rises 0.5 ns after each code change, which keeps the
* slow corner's setup of about 0.19 ns clear.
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
save v(rf_out) v(xtop.xchain.xshifter.rail)
+ v(xtop.xchain.xshifter.xb180.xbit.gate_lp_in) v(xtop.xchain.xshifter.xb180.xbit.gate_lp_out) v(xtop.xchain.xshifter.xb180.xbit.gate_hp_in) v(xtop.xchain.xshifter.xb180.xbit.gate_hp_out)
+ v(xtop.xchain.xshifter.xb22p5.xbit.gate_bypass) v(xtop.xchain.xshifter.xb22p5.xbit.gate_shunt) v(xtop.xchain.xshifter.xb45.xbit.gate_bypass) v(xtop.xchain.xshifter.xb45.xbit.gate_shunt)
+ v(xtop.xchain.xshifter.xb11p25.xbit.gate_bypass) v(xtop.xchain.xshifter.xb11p25.xbit.gate_shunt) v(xtop.xchain.xshifter.xb90.xbit.gate_lp_in) v(xtop.xchain.xshifter.xb90.xbit.gate_lp_out)
+ v(xtop.xchain.xshifter.xb90.xbit.gate_hp_in) v(xtop.xchain.xshifter.xb90.xbit.gate_hp_out)
tran 0.5p 68n 0 0.5p
set wr_singlescale
set wr_vecnames
wrdata steer.txt v(rf_out) v(xtop.xchain.xshifter.rail)
+ v(xtop.xchain.xshifter.xb180.xbit.gate_lp_in) v(xtop.xchain.xshifter.xb180.xbit.gate_lp_out) v(xtop.xchain.xshifter.xb180.xbit.gate_hp_in) v(xtop.xchain.xshifter.xb180.xbit.gate_hp_out)
+ v(xtop.xchain.xshifter.xb22p5.xbit.gate_bypass) v(xtop.xchain.xshifter.xb22p5.xbit.gate_shunt) v(xtop.xchain.xshifter.xb45.xbit.gate_bypass) v(xtop.xchain.xshifter.xb45.xbit.gate_shunt)
+ v(xtop.xchain.xshifter.xb11p25.xbit.gate_bypass) v(xtop.xchain.xshifter.xb11p25.xbit.gate_shunt) v(xtop.xchain.xshifter.xb90.xbit.gate_lp_in) v(xtop.xchain.xshifter.xb90.xbit.gate_lp_out)
+ v(xtop.xchain.xshifter.xb90.xbit.gate_hp_in) v(xtop.xchain.xshifter.xb90.xbit.gate_hp_out)
.endc
.end
