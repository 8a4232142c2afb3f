power: supply currents at vctrl 1.2 V, code 00000, ports terminated
.include $ROOT/bench/chain_fixture.sp

* TERMINATIONS
Rsource rf_in 0 50
Rload rf_out 0 50

.control
alterparam vctrl_mv = 1200
alterparam code = 0
reset
tran 10p 20n
set wr_singlescale
set wr_vecnames
wrdata power.txt i(vdd) i(vlogic)
.endc
.end
