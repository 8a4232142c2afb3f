* Drawn core of the 22.5 deg bit, a switched low-pass T: a series LC bypass and a
* switch bridge the arms in the reference state, and the shunt capacitor is switched to
* ground in the shifted state. The coils stay outside the core (bit_wires.sp): the arms
* from the input to mid and from mid to out, and the bypass coil from the input to bypass.
* The step follows the switches' Ron. A higher Ron weakens the bypass, so the reference
* state lags more, and weakens the shunt branch, so the shifted state lags less. Both move
* the step the same way, so no balance of the two switch widths cancels them, and the
* widths are set for match and loss against the comb's drain to source coupling. The Ron
* bench (bench/bit_ron.sp, 3% gate steps about 1.2 V at tt) reads -0.053 deg per percent of
* Ron on this schematic and -0.055 on the extraction, against -0.069 on the previous sizes.
.subckt bit22p5 mid bypass out ctl ctl_n gnd

* BYPASS
* The bypass capacitor and coil set the reference state's series path. Extracted, the
* capacitor does not hold the step over the MIM corner: 10% more of it moves the 45 deg
* bit's step by +0.28 deg, the same way as the shunt capacitor's +1.30 deg.
Xbypass_cap bypass bypass_switch cap_cmim w=9.63u l=9.63u $ about 142 fF
* Ron about 64 ohm at 1.2 V
Xbypass bypass_switch gate_bypass out gnd sg13_lv_nmos w=11u l=0.13u ng=11
* 5.2 kohm, gate time constant about 150 ps
Xbypass_rg ctl_n gate_bypass gnd rhigh w=0.5u l=1.54u b=0

* SHUNT
Xshunt_cap mid shunt cap_cmim w=4.89u l=4.89u $ about 37 fF
* Ron about 13 ohm at 1.2 V
Xshunt shunt gate_shunt gnd gnd sg13_lv_nmos w=52u l=0.13u ng=52
* 1.05 kohm, gate time constant about 150 ps
Xshunt_rg ctl gate_shunt gnd rhigh w=1u l=0.6u b=0

* DC RETURNS
* about 16 kohm, far above the 50 ohm ports
Xreturn_mid mid gnd gnd rhigh w=0.5u l=5u b=0
* About 1.9 kohm. The switches' gate edges kick these nodes by about 40 mV, and a
* 16 kohm return left them drifting through the next slot's window.
Xreturn_shunt shunt gnd gnd rhigh w=0.5u l=0.55u b=0
Xreturn_bypass bypass_switch gnd gnd rhigh w=0.5u l=0.55u b=0
.ends bit22p5
