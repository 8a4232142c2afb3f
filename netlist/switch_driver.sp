* Two inverters in series on the gate rail, so ctl_n leads ctl by one inverter delay
.subckt switch_driver code ctl ctl_n rail gnd
* FIRST INVERTER
* sized for the 90 and 180 bits, whose two 67 to 71 um switch gates load each output with about 0.35 pF
Xp1 ctl_n code rail rail sg13_lv_pmos w=16u l=0.13u ng=8
Xn1 ctl_n code gnd gnd sg13_lv_nmos w=8u l=0.13u ng=4

* SECOND INVERTER
* same as the first, so both edges match
Xp2 ctl ctl_n rail rail sg13_lv_pmos w=16u l=0.13u ng=8
Xn2 ctl ctl_n gnd gnd sg13_lv_nmos w=8u l=0.13u ng=4
.ends switch_driver
