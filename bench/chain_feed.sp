chain_feed: the 32 codes at vctrl 0.6 V with the feed lines' impedance a quarter off and 10 pH more at every bit port
.include $ROOT/bench/chain_fixture.sp

* PORTS
Vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50
.csparam Rbase=50

.control
alterparam feed_port_extra = 10p

* high: L' 1.25 and C' 0.8 times, about 25% over the drawn impedance
alterparam feed_l_scale = 1.25
alterparam feed_c_scale = 0.8
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $k
  reset
  sp lin 8 57g 64g
  wrs2p high_{$k}.s2p
  destroy all
end

* low: the reverse
alterparam feed_l_scale = 0.8
alterparam feed_c_scale = 1.25
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $k
  reset
  sp lin 8 57g 64g
  wrs2p low_{$k}.s2p
  destroy all
end
.endc
.end
