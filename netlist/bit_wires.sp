* Each bit's drawn core with its coils, its drawn straps and its estimated port wire loads.
* The coils are lumped models (coil.sp), because extraction gives no inductance. Every strap
* in a bit's signal path is placed here in series with its coil as a partial inductance
* 0.2 l (ln(2l/(w+t)) + 0.5) nH, with t 2.55 um for a Metal3 to Metal5 stack, 2 um for
* TopMetal1 and 0.49 um for one thin metal, and Q from the thin metals' sheet resistance.
* A comb's port band is fed at its outer end and its inner bus drained at its inner end, so
* every finger sees one comb length of both together; a bus fed at one end along spread
* fingers counts a third of its length.

.subckt bit180_wired in out ctl ctl_n gnd
Xbit core_in core_out ctl ctl_n core_lp_in core_lp_mid core_lp_out core_hp_mid gnd bit180

* STRAPS
Xstrap_in in core_in coil l=13.6p q=7 cp=0 $ in pin strap, Metal3 to Metal5 half of 21 by 2.2 um, and the on switch's comb, 21.2 um of band and bus 5 um wide
Xstrap_out core_out out coil l=13.6p q=7 cp=0 $ the same at out
Xstrap_lp_in core_lp_in lp_in coil l=1.3p q=7 cp=0 $ riser to the pin, Metal3 to Metal5 5 by 2 um
Xstrap_lp_out core_lp_out lp_out coil l=1.3p q=7 cp=0
Xstrap_lp_mid core_lp_mid lp_mid coil l=11.4p q=7 cp=0 $ in series with the shunt capacitor: TopMetal1 3.2 by 2 um to the pin and its ground return, 15.3 by 1 um to the rail
Xstrap_hp_mid core_hp_mid hp_mid coil l=1.9p q=7 cp=0 $ Metal5 5.4 by 2.54 um from the pin to the first capacitor
* The links inside the core from the switches to the high-pass capacitors, about 1.5 pH
* each against the capacitors' 47 ohm, are left out.

* COILS
Xport_in in gnd coil l=94p q=15 cp=2f $ resonates the off path's switch capacitance at the port and returns it to ground
Xport_out out gnd coil l=94p q=15 cp=2f
Xlp_arm_in lp_in lp_mid coil l=133p q=15 cp=2f $ with the core's capacitor and switch capacitance, 90 deg of lag
Xlp_arm_out lp_mid lp_out coil l=133p q=15 cp=2f
Xhp_coil hp_mid gnd coil l=130p q=15 cp=2f $ with the core's series capacitors, 90 deg of lead

* WIRE LOADS
Xwire_in in gnd cparasitic c=5f $ 50 um of feed line
Xwire_out out gnd cparasitic c=5f $ 50 um of feed line
.ends bit180_wired

.subckt bit22p5_wired in out ctl ctl_n gnd
Xbit core_mid core_bypass out ctl ctl_n gnd bit22p5

* STRAPS
Xstrap_mid mid core_mid coil l=0.9p q=7 cp=0 $ in series with the shunt branch: TopMetal1 3.2 by 4.26 um to the capacitor and the shunt drain bus, Metal5 5.15 by 1.6 um fed at one end
Xstrap_bypass bypass core_bypass coil l=2.6p q=7 cp=0 $ the bypass comb, 7.85 um of drain bus and out strap 2.5 um wide together

* COILS
Xarm_in in mid coil l=59p q=15 cp=1f $ the switch parasitics absorbed
Xarm_out mid out coil l=59p q=15 cp=1f
Xbypass_coil in bypass coil l=231p q=15 cp=0.5f $ with the core's bypass capacitor, the reference state's path

* WIRE LOADS
Xwire_in in gnd cparasitic c=5f $ 50 um of feed line
Xwire_out out gnd cparasitic c=5f $ 50 um of feed line
.ends bit22p5_wired

.subckt bit45_wired in out ctl ctl_n gnd
Xbit core_mid core_bypass out ctl ctl_n gnd bit45

* STRAPS
Xstrap_mid mid core_mid coil l=2.1p q=7 cp=0 $ in series with the shunt branch: TopMetal1 3.2 by 4.93 um to the capacitor and the shunt drain bus, Metal5 11.62 by 1.6 um fed at one end
Xstrap_bypass bypass core_bypass coil l=4.6p q=7 cp=0 $ the bypass comb, 11.42 um of drain bus and out strap 2.5 um wide together

* COILS
Xarm_in in mid coil l=93p q=15 cp=1f $ the switch parasitics absorbed
Xarm_out mid out coil l=93p q=15 cp=1f
Xbypass_coil in bypass coil l=248p q=15 cp=0.5f $ with the core's bypass capacitor, the reference state's path

* WIRE LOADS
Xwire_in in gnd cparasitic c=5f $ 50 um of feed line
Xwire_out out gnd cparasitic c=5f $ 50 um of feed line
.ends bit45_wired

.subckt bit11p25_wired in out ctl ctl_n gnd
Xbit core_mid core_bypass out ctl ctl_n gnd bit11p25

* STRAPS
Xstrap_mid mid core_mid coil l=3.8p q=7 cp=0 $ in series with the shunt branch: TopMetal1 3.2 by 2.4 um to the capacitor and the shunt drain bus, Metal5 17.52 by 1.6 um fed at one end
Xstrap_bypass bypass core_bypass coil l=4.0p q=7 cp=0 $ the bypass comb, 10.4 um of drain bus and out strap 2.5 um wide together

* COILS
Xarm_in in mid coil l=47p q=15 cp=1f $ the switch parasitics absorbed
Xarm_out mid out coil l=47p q=15 cp=1f
Xbypass_coil in bypass coil l=191p q=15 cp=0.5f $ with the core's bypass capacitor, the reference state's path

* WIRE LOADS
Xwire_in in gnd cparasitic c=5f $ 50 um of feed line
Xwire_out out gnd cparasitic c=5f $ 50 um of feed line
.ends bit11p25_wired

.subckt bit90_wired in out ctl ctl_n gnd
Xbit core_in core_out ctl ctl_n core_lp_in core_lp_mid core_lp_out core_hp_mid gnd bit90

* STRAPS
Xstrap_in in core_in coil l=11.1p q=7 cp=0 $ in pin strap, Metal3 to Metal5 half of 21 by 2.2 um, and the on switch's comb, 17.1 um of band and bus 5 um wide
Xstrap_out core_out out coil l=11.1p q=7 cp=0 $ the same at out
Xstrap_lp_in core_lp_in lp_in coil l=1.3p q=7 cp=0 $ riser to the pin, Metal3 to Metal5 5 by 2 um
Xstrap_lp_out core_lp_out lp_out coil l=1.3p q=7 cp=0
Xstrap_lp_mid core_lp_mid lp_mid coil l=11.8p q=7 cp=0 $ in series with the shunt capacitor: TopMetal1 3.2 by 2 um to the pin and its ground return, 15.7 by 1 um to the rail
Xstrap_hp_mid core_hp_mid hp_mid coil l=1.3p q=7 cp=0 $ Metal5 4.3 by 2.54 um from the pin to the first capacitor
* The links inside the core from the switches to the high-pass capacitors, about 1.5 pH
* each against the capacitors' 47 ohm, are left out.

* COILS
Xport_in in gnd coil l=107p q=15 cp=2f $ resonates the off path's switch capacitance at the port and returns it to ground
Xport_out out gnd coil l=107p q=15 cp=2f
Xlp_arm_in lp_in lp_mid coil l=49p q=15 cp=2f $ with the core's capacitor and switch capacitance, 45 deg of lag
Xlp_arm_out lp_mid lp_out coil l=49p q=15 cp=2f
Xhp_coil hp_mid gnd coil l=177p q=15 cp=2f $ with the core's series capacitors, 45 deg of lead

* WIRE LOADS
Xwire_in in gnd cparasitic c=5f $ 50 um of feed line
Xwire_out out gnd cparasitic c=5f $ 50 um of feed line
.ends bit90_wired
