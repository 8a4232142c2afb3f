* Switched low-pass T, 45 deg: a coil and switch in series bridge the arms in
* the reference state, and the shunt capacitor is switched to ground in the shifted state
.subckt bit45 in out ctl ctl_n gnd
* ARMS
* 100 pH each, the switch parasitics absorbed
Xarm_in in mid coil l=100p q=15 cp=1f
Xarm_out mid out coil l=100p q=15 cp=1f

* BYPASS
* The 186 pH coil keeps the bypass branch mostly reactive, so the reference
* state's phase hardly follows the switch's Ron over the corners.
Xbypass_coil in bypass coil l=186p q=15 cp=0.5f
* Ron 41 ohm, Coff 8 fF
Xbypass bypass gate_bypass out gnd sg13_lv_nmos w=17u l=0.13u ng=17
* 3.3 kohm, gate time constant about 150 ps
Xbypass_rg ctl_n gate_bypass gnd rhigh w=0.5u l=0.93u b=0

* SHUNT
* 57 fF
Xshunt_cap mid shunt cap_cmim w=6.14u l=6.14u
* Ron 10 ohm, so the hot corners' rise in Ron moves the shunt branch little
Xshunt shunt gate_shunt gnd gnd sg13_lv_nmos w=69u l=0.13u ng=69
* 0.83 kohm, gate time constant about 150 ps
Xshunt_rg ctl gate_shunt gnd rhigh w=1.5u l=0.75u b=0

* DC RETURNS
* about 16 kohm, far above the 50 ohm ports
Xreturn_mid mid gnd gnd rhigh w=0.5u l=5u b=0
* About 1.9 kohm. The shunt switch's gate edge kicks this node by 40 mV, and a
* 16 kohm return left it drifting through the next slot's window.
Xreturn_shunt shunt gnd gnd rhigh w=0.5u l=0.55u b=0
.ends bit45
