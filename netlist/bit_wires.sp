* Each bit's drawn core with its coils.
* The coils are lumped models (coil.sp), because extraction gives no inductance.
* Extraction gives the drawn straps none either, so each strap in a signal path has
* its partial inductance as a straight bar (Grover) here, in series with the coils,
* with its length by width. Its Q comes from the sheet resistance at 60 GHz (SG13G2 Process
* Specification, Section 2.13) where a strap's comment gives it, and is 7 elsewhere.
* The coils are centred on the extracted cores with the straps in place, as a cascade of
* the five bits in the chain's order, at the five corners.

.subckt bit180_wired in out ctl ctl_n gnd
Xbit core_in core_out ctl ctl_n core_lp_in core_lp_mid core_lp_out core_hp_mid core_hp_in core_hp_out gnd bit180

* STRAPS
* Each Q is 2 pi 60 GHz L over the strap's sheet resistance times its squares.
Xstrap_in in core_in coil l=6.6p q=5.8 cp=0 $ port bands 10.0 um by 2 and 3 um on Metal3, 0.18 ohm, inner bus 8.6 by 3 um, 0.25 ohm
Xstrap_out core_out out coil l=6.6p q=5.8 cp=0 $ same at the output
Xstrap_lp_in core_lp_in lp_in coil l=2.2p q=11.3 cp=0 $ riser 5.0 by 2 um on Metal3 to Metal5, 0.073 ohm
Xstrap_lp_out lp_out core_lp_out coil l=2.2p q=11.3 cp=0 $ same at the output
Xstrap_lp_return lp_mid core_lp_mid coil l=10.2p q=6.1 cp=0 $ capacitor's Metal1 ground return 17.25 by 3 um, 0.63 ohm
Xstrap_hp_mid core_hp_mid hp_mid coil l=4.3p q=5.5 cp=0 $ hp_mid strip 8.5 by 2.54 um on Metal5, 0.29 ohm
Xstrap_hp_in core_hp_in hp_in coil l=3.4p q=3.9 cp=0 $ hp_in drop 7.5 by 2 um on Metal5, 0.33 ohm
Xstrap_hp_out hp_out core_hp_out coil l=3.4p q=3.9 cp=0 $ same at the output

* COILS
Xport_in in gnd coil l=153p q=15 cp=2f $ resonates the off path's switch capacitance and the port's 9 fF, and sets each state's image impedance
Xport_out out gnd coil l=154p q=15 cp=2f $ same at the output, against the shorter feed
Xlp_arm_in lp_in lp_mid coil l=131.5p q=15 cp=2f $ with the core's capacitor and switch capacitance, 90 deg of lag
Xlp_arm_out lp_mid lp_out coil l=132p q=15 cp=2f
Xhp_coil hp_mid gnd coil l=171p q=15 cp=2f $ with the core's series capacitors and the shunt coils below, 90 deg of lead
* A shunt coil at each high-pass switch's inner node widens the reference state's match.
* The worst corner is -21.9 dB with them and was -18.7 dB without.
Xhp_shunt_in hp_in gnd coil l=199p q=15 cp=2f
Xhp_shunt_out hp_out gnd coil l=199p q=15 cp=2f

.ends bit180_wired

.subckt bit22p5_wired in out ctl ctl_n gnd
Xbit core_mid core_bypass out ctl ctl_n gnd bit22p5

* COILS
Xarm_in in mid coil l=65.5p q=15 cp=1f
Xarm_out mid out coil l=49.6p q=15 cp=1f
Xbypass_coil in bypass coil l=204p q=15 cp=0.5f $ with the core's bypass capacitor, the reference state's path

* STRAPS
* Strap Q from sheet resistance at 60 GHz. Metal5 at 0.088 ohm/sq over 3.75/26.8 sq is 12.3 mohm,
* so Q = 2 pi 60 GHz 0.8 pH / 12.3 mohm = 24.5. The bypass strap adds the out strap on Metal1
* to Metal5 in parallel (18.3 mohm/sq) over 2.95/1.65 sq: 67.0 + 32.8 = 99.8 mohm, Q = 1.093/0.0998 = 11.0.
Xstrap_mid mid core_mid coil l=0.8p q=24.5 cp=0 $ shunt cap to the ground rail through the comb, 3.75 by 26.8 um
Xstrap_bypass bypass core_bypass coil l=2.9p q=11.0 cp=0 $ bypass cap through the comb, 4.5 by 5.9 um, then the out strap, 2.95 by 1.65 um

.ends bit22p5_wired

.subckt bit45_wired in out ctl ctl_n gnd
Xbit core_mid core_bypass out ctl ctl_n gnd bit45

* COILS
Xarm_in in mid coil l=93.9p q=15 cp=1f
Xarm_out mid out coil l=74.6p q=15 cp=1f
Xbypass_coil in bypass coil l=127.5p q=15 cp=0.5f $ with the core's bypass capacitor, the reference state's path

* STRAPS
* Strap Q from sheet resistance at 60 GHz. Metal5 over 3.75/27.3 sq is 12.1 mohm, Q = 0.339/0.0121 = 28.0.
* Bypass strap: 4.5/12.6 sq of Metal5 and 4.7/1.65 sq of Metal1 to Metal5, 31.4 + 52.6 = 84 mohm,
* Q = 0.905/0.084 = 10.8.
Xstrap_mid mid core_mid coil l=0.9p q=28.0 cp=0 $ shunt cap to the ground rail through the comb, 3.75 by 27.3 um
Xstrap_bypass bypass core_bypass coil l=2.4p q=10.8 cp=0 $ bypass cap through the comb, 4.5 by 12.6 um, then the out strap, 4.7 by 1.65 um

.ends bit45_wired

.subckt bit11p25_wired in out ctl ctl_n gnd
Xbit core_mid core_bypass out ctl ctl_n gnd bit11p25

* COILS
Xarm_in in mid coil l=36.8p q=15 cp=1f
Xarm_out mid out coil l=35.7p q=15 cp=1f
Xbypass_coil in bypass coil l=178p q=15 cp=0.5f $ with the core's bypass capacitor, the reference state's path

* STRAPS
* Strap Q from sheet resistance at 60 GHz. Metal5 over 3.75/9.0 sq is 36.8 mohm, Q = 0.377/0.0368 = 10.2.
* Bypass strap: 4.5/6.9 sq of Metal5 and 3.5/1.65 sq of Metal1 to Metal5, 57.1 + 38.5 = 95.6 mohm,
* Q = 1.357/0.0956 = 14.2.
Xstrap_mid mid core_mid coil l=1.0p q=10.2 cp=0 $ shunt cap to the ground rail through the comb, 3.75 by 9.0 um
Xstrap_bypass bypass core_bypass coil l=3.6p q=14.2 cp=0 $ bypass cap through the comb, 4.5 by 6.9 um, then the out strap, 3.5 by 1.65 um

.ends bit11p25_wired

.subckt bit90_wired in out ctl ctl_n gnd
Xbit core_in core_out ctl ctl_n core_lp_in core_lp_mid core_lp_out core_hp_mid core_hp_in core_hp_out gnd bit90

* STRAPS
* Each Q is 2 pi 60 GHz L over the strap's sheet resistance times its squares.
Xstrap_in in core_in coil l=6.6p q=5.8 cp=0 $ port bands 10.0 um by 2 and 3 um on Metal3, 0.18 ohm, inner bus 8.6 by 3 um, 0.25 ohm
Xstrap_out core_out out coil l=6.6p q=5.8 cp=0 $ same at the output
Xstrap_lp_in core_lp_in lp_in coil l=2.2p q=11.3 cp=0 $ riser 5.0 by 2 um on Metal3 to Metal5, 0.073 ohm
Xstrap_lp_out lp_out core_lp_out coil l=2.2p q=11.3 cp=0 $ same at the output
Xstrap_lp_return lp_mid core_lp_mid coil l=10.5p q=6.1 cp=0 $ capacitor's Metal1 ground return 17.65 by 3 um, 0.65 ohm
Xstrap_hp_mid core_hp_mid hp_mid coil l=4.3p q=5.5 cp=0 $ hp_mid strip 8.5 by 2.54 um on Metal5, 0.29 ohm
Xstrap_hp_in core_hp_in hp_in coil l=3.4p q=3.9 cp=0 $ hp_in drop 7.5 by 2 um on Metal5, 0.33 ohm
Xstrap_hp_out hp_out core_hp_out coil l=3.4p q=3.9 cp=0 $ same at the output

* COILS
* The 45 deg sections add the two switch reflections of a path instead of cancelling
* them. A shunt coil at each high-pass switch's inner node widens the high-pass state's
* match, and a bridge across each high-pass switch opens the off high-pass path. The
* worst corner's match is -18.5 dB with them and was -13.8 dB without.
Xport_in in gnd coil l=179p q=15 cp=2f $ resonates the off low-pass path's switch capacitance and the port's 9 fF
Xport_out out gnd coil l=178.5p q=15 cp=2f $ same at the output
Xlp_arm_in lp_in lp_mid coil l=69p q=15 cp=2f $ with the core's capacitor and switch capacitance, 45 deg of lag
Xlp_arm_out lp_mid lp_out coil l=65p q=15 cp=2f
Xhp_coil hp_mid gnd coil l=280p q=15 cp=2f $ with the shunt coils below and the core's series capacitors, 45 deg of lead
Xhp_bridge_in in hp_in coil l=247p q=15 cp=2f $ resonates the off switch's capacitance and its wiring near 60 GHz
Xhp_bridge_out hp_out out coil l=247p q=15 cp=2f
Xhp_shunt_in hp_in gnd coil l=166p q=15 cp=2f
Xhp_shunt_out hp_out gnd coil l=166p q=15 cp=2f

.ends bit90_wired
