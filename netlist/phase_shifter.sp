* Five bits with their feed lines, in the order 180, 22.5, 45, 11.25, 90, each with its own driver. The
* drivers sit on a 1.2 V gate rail regulated from vdd, so the switch gates swing between
* 0 and 1.2 V whatever the logic supply.
.subckt phase_shifter in out code4 code3 code2 code1 code0 vdd gnd
* BITS
Xb180 in n180 ctl4 ctl_n4 gnd bit180_fed
Xb22p5 n180 n22p5 ctl1 ctl_n1 gnd bit22p5_fed
Xb45 n22p5 n45 ctl2 ctl_n2 gnd bit45_fed
Xb11p25 n45 n11p25 ctl0 ctl_n0 gnd bit11p25_fed
Xb90 n11p25 out ctl3 ctl_n3 gnd bit90_fed

* GATE RAIL
* sense and fb are the loop's break point, joined here
Xreference vref vdd gnd bandgap
Xrail vref rail sense sense vdd gnd gate_rail

* DRIVERS
Xd180 code4 ctl4 ctl_n4 rail gnd switch_driver
Xd90 code3 ctl3 ctl_n3 rail gnd switch_driver
Xd45 code2 ctl2 ctl_n2 rail gnd switch_driver
Xd22p5 code1 ctl1 ctl_n1 rail gnd switch_driver
Xd11p25 code0 ctl0 ctl_n0 rail gnd switch_driver
.ends phase_shifter
