* Five wired bits in the order 180, 22.5, 45, 11.25, 90, each with its own driver
.subckt phase_shifter in out code4 code3 code2 code1 code0 vdd_logic gnd
* BITS
Xb180 in n180 ctl4 ctl_n4 gnd bit180_wired
Xb22p5 n180 n22p5 ctl1 ctl_n1 gnd bit22p5_wired
Xb45 n22p5 n45 ctl2 ctl_n2 gnd bit45_wired
Xb11p25 n45 n11p25 ctl0 ctl_n0 gnd bit11p25_wired
Xb90 n11p25 out ctl3 ctl_n3 gnd bit90_wired

* DRIVERS
Xd180 code4 ctl4 ctl_n4 vdd_logic gnd switch_driver
Xd90 code3 ctl3 ctl_n3 vdd_logic gnd switch_driver
Xd45 code2 ctl2 ctl_n2 vdd_logic gnd switch_driver
Xd22p5 code1 ctl1 ctl_n1 vdd_logic gnd switch_driver
Xd11p25 code0 ctl0 ctl_n0 vdd_logic gnd switch_driver
.ends phase_shifter
