rail_start: gate rail settling after a 1 us vdd ramp from 0 through 1 ohm, drivers on the rail
.include $ROOT/netlist/bandgap.sp
.include $ROOT/netlist/gate_rail.sp
.include $ROOT/netlist/bit_wires.sp
.include $ROOT/netlist/feed_line.sp
.include $ROOT/netlist/bit_feeds.sp

* SUPPLY AND RAIL
* 1 us is the fastest ramp the specification allows. Ramps of 20 and 100 us at ss_cold,
* ss_hot and ff_cold put the rail within 2% before they end, peaking at 1.206 V.
Vsupply supply 0 pwl(0 0 1u {vdd})
Rsupply supply vdd 1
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
.save v(rail) v(vref)

.control
tran 5n 20u 0 20n
let final = -1
let last_out = -1
let peak = -1
meas tran final avg v(rail) from=18u to=20u
meas tran peak max v(rail)
let band = abs(v(rail)/final - 1)
meas tran last_out when band=0.02 cross=last

* The rail rises from 0, so its error crosses the 2% band at least once.
* No crossing, or a final value far from 1.2 V, fails the figure.
let settle_us = (last_out - 1u)*1e6
if settle_us < 0
  let settle_us = 0
end
if last_out < 0
  let settle_us = 99
end
if abs(final - 1.2) > 0.1
  let settle_us = 99
end
echo "final_v = $&final"
echo "peak_v = $&peak"
echo "settle_us = $&settle_us"
.endc
.end
