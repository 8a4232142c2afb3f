rail_dc: bandgap and gate rail settled after a vdd ramp, drivers idle at code 00000
.include $ROOT/netlist/bandgap.sp
.include $ROOT/netlist/gate_rail.sp
.include $ROOT/netlist/bit_wires.sp
.include $ROOT/netlist/feed_line.sp
.include $ROOT/netlist/bit_feeds.sp

* SUPPLY AND RAIL
* The figures come from the end of a transient that starts at vdd = 0, so they never
* read an operating point that converged to the bandgap's zero-current state.
Vsupply vdd 0 pwl(0 0 1u {vdd})
Xref vref vdd 0 bandgap
Xrail vref rail loop loop vdd 0 gate_rail

* DRIVERS AND BITS, AS IN THE PHASE SHIFTER, CODE 00000
Rin in 0 50
Rout out 0 50
Xb180 in n180 ctl4 ctl_n4 0 bit180_wired
Xb22p5 n180 n22p5 ctl1 ctl_n1 0 bit22p5_wired
Xb45 n22p5 n45 ctl2 ctl_n2 0 bit45_wired
Xb11p25 n45 n11p25 ctl0 ctl_n0 0 bit11p25_wired
Xb90 n11p25 out ctl3 ctl_n3 0 bit90_wired
Xd180 code4 ctl4 ctl_n4 rail 0 switch_driver
Xd90 code3 ctl3 ctl_n3 rail 0 switch_driver
Xd45 code2 ctl2 ctl_n2 rail 0 switch_driver
Xd22p5 code1 ctl1 ctl_n1 rail 0 switch_driver
Xd11p25 code0 ctl0 ctl_n0 rail 0 switch_driver
Rcode4 code4 0 500
Rcode3 code3 0 500
Rcode2 code2 0 500
Rcode1 code1 0 500
Rcode0 code0 0 500

.options method=gear reltol=1e-4
.save v(rail) v(vref) i(vsupply)

.control
tran 5n 15u 0 20n
* A failed measure keeps these values, which every row fails.
let rail_mean = -1
let vref_mean = -1
let supply_mean = 1
meas tran rail_mean avg v(rail) from=13u to=15u
meas tran vref_mean avg v(vref) from=13u to=15u
meas tran supply_mean avg i(vsupply) from=13u to=15u
let supply_ua = -1e6*supply_mean
echo "rail_v = $&rail_mean"
echo "vref_v = $&vref_mean"
echo "supply_ua = $&supply_ua"
.endc
.end
