* Switched low-pass T, 45 deg: the arms are bypassed in the reference state
* and the shunt capacitor is switched to ground in the shifted state
.subckt bit45 in out ctl ctl_n gnd
* ARMS
* 80 pH each, the switch parasitics absorbed
Xarm_in in mid coil l=80p q=15 cp=1f
Xarm_out mid out coil l=80p q=15 cp=1f

* BYPASS
* 24 pH series coil tunes out the port capacitance of the bypass in the reference state
Xbypass_coil in bypass coil l=24p q=15 cp=0.5f
* Ron 25 ohm, Coff 5.3 fF, resonates with the arms above the band
Xbypass bypass gate_bypass out gnd sg13_lv_nmos w=28u l=0.13u ng=28
* 2.1 kohm, gate time constant about 150 ps
Xbypass_rg ctl_n gate_bypass gnd rhigh w=0.5u l=0.54u b=0

* SHUNT
* 45 fF
Xshunt_cap mid shunt cap_cmim w=5.42u l=5.42u
* Ron 39 ohm, small against the capacitor's 59 ohm
Xshunt shunt gate_shunt gnd gnd sg13_lv_nmos w=18u l=0.13u ng=18
* 3.2 kohm, gate time constant about 150 ps
Xshunt_rg ctl gate_shunt gnd rhigh w=0.5u l=0.89u b=0

* DC RETURNS
* about 16 kohm, far above the 50 ohm ports
Xreturn_mid mid gnd gnd rhigh w=0.5u l=5u b=0
* About 1.9 kohm. The shunt switch's gate edge kicks this node by 40 mV, and a
* 16 kohm return left it drifting through the next slot's window.
Xreturn_shunt shunt gnd gnd rhigh w=0.5u l=0.55u b=0
.ends bit45
