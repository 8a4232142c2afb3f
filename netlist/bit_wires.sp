* Each bit's drawn core with its coils and its estimated port wire loads.
* The coils are lumped models (coil.sp), because extraction gives no inductance.

.subckt bit180_wired in out ctl ctl_n gnd
Xbit in out ctl ctl_n lp_in lp_mid lp_out hp_mid gnd bit180

* COILS
Xport_in in gnd coil l=94p q=15 cp=2f $ resonates the off path's switch capacitance at the port and returns it to ground
Xport_out out gnd coil l=94p q=15 cp=2f $ same at the output
Xlp_arm_in lp_in lp_mid coil l=133p q=15 cp=2f $ with the core's capacitor and switch capacitance, 90 deg of lag
Xlp_arm_out lp_mid lp_out coil l=133p q=15 cp=2f
Xhp_coil hp_mid gnd coil l=130p q=15 cp=2f $ with the core's series capacitors, 90 deg of lead

* WIRE LOADS
Xwire_in in gnd cparasitic c=5f $ 50 um of feed line
Xwire_out out gnd cparasitic c=5f $ 50 um of feed line
.ends bit180_wired

.subckt bit22p5_wired in out ctl ctl_n gnd
Xbit mid bypass out ctl ctl_n gnd bit22p5

* COILS
Xarm_in in mid coil l=59p q=15 cp=1f $ the switch parasitics absorbed
Xarm_out mid out coil l=59p q=15 cp=1f
Xbypass_coil in bypass coil l=231p q=15 cp=0.5f $ with the core's bypass capacitor, the reference state's path

* WIRE LOADS
Xwire_in in gnd cparasitic c=5f $ 50 um of feed line
Xwire_out out gnd cparasitic c=5f $ 50 um of feed line
.ends bit22p5_wired

.subckt bit45_wired in out ctl ctl_n gnd
Xbit mid bypass out ctl ctl_n gnd bit45

* COILS
Xarm_in in mid coil l=93p q=15 cp=1f $ the switch parasitics absorbed
Xarm_out mid out coil l=93p q=15 cp=1f
Xbypass_coil in bypass coil l=248p q=15 cp=0.5f $ with the core's bypass capacitor, the reference state's path

* WIRE LOADS
Xwire_in in gnd cparasitic c=5f $ 50 um of feed line
Xwire_out out gnd cparasitic c=5f $ 50 um of feed line
.ends bit45_wired

.subckt bit11p25_wired in out ctl ctl_n gnd
Xbit mid bypass out ctl ctl_n gnd bit11p25

* COILS
Xarm_in in mid coil l=47p q=15 cp=1f $ the switch parasitics absorbed
Xarm_out mid out coil l=47p q=15 cp=1f
Xbypass_coil in bypass coil l=191p q=15 cp=0.5f $ with the core's bypass capacitor, the reference state's path

* WIRE LOADS
Xwire_in in gnd cparasitic c=5f $ 50 um of feed line
Xwire_out out gnd cparasitic c=5f $ 50 um of feed line
.ends bit11p25_wired

.subckt bit90_wired in out ctl ctl_n gnd
Xbit in out ctl ctl_n lp_in lp_mid lp_out hp_mid gnd bit90

* COILS
Xport_in in gnd coil l=107p q=15 cp=2f $ resonates the off path's switch capacitance at the port and returns it to ground
Xport_out out gnd coil l=107p q=15 cp=2f $ same at the output
Xlp_arm_in lp_in lp_mid coil l=49p q=15 cp=2f $ with the core's capacitor and switch capacitance, 45 deg of lag
Xlp_arm_out lp_mid lp_out coil l=49p q=15 cp=2f
Xhp_coil hp_mid gnd coil l=177p q=15 cp=2f $ with the core's series capacitors, 45 deg of lead

* WIRE LOADS
Xwire_in in gnd cparasitic c=5f $ 50 um of feed line
Xwire_out out gnd cparasitic c=5f $ 50 um of feed line
.ends bit90_wired
