power: supply currents at vctrl 1.2 V, code 00000 held in the state latch, ports terminated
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

* PINS
* Reset clears the latch for the first ns, and load and the code pins then stay low.
Vreset drive_reset 0 pwl(0 0 1n 0 1.05n {vdd_logic})
Rreset drive_reset rst_n 500
Rlatch_load load 0 500
Rcode4 code4 0 500
Rcode3 code3 0 500
Rcode2 code2 0 500
Rcode1 code1 0 500
Rcode0 code0 0 500

* GAIN CONTROL
Vctrl drive_ctrl 0 1.2
Rctrl drive_ctrl vctrl 1k

* TERMINATIONS
Rsource rf_in 0 50
Rload rf_out 0 50

Xtop rf_in rf_out code4 code3 code2 code1 code0 load rst_n vctrl iref vdd vdd_logic 0 dahlia_steer

.control
tran 10p 20n
set wr_singlescale
set wr_vecnames
wrdata power.txt i(vdd) i(vlogic)
.endc
.end
