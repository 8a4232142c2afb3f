vga_sweep: code 0, vctrl 0 to 1.2 V in 0.1 V steps
.include $ROOT/bench/chain_fixture.sp

* PORTS
Vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50
.csparam Rbase=50

.control
alterparam code = 0
foreach v 0 100 200 300 400 500 600 700 800 900 1000 1100 1200
  alterparam vctrl_mv = $v
  reset
  sp lin 8 57g 64g
  wrs2p vga_{$v}.s2p
  destroy all
end
.endc
.end
