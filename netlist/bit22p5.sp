* Switched low-pass T, 22.5 deg: the arms are bypassed in the reference state
* and the shunt capacitor is switched to ground in the shifted state
.subckt bit22p5 in out ctl ctl_n gnd
* ARMS
* 53 pH each, the switch parasitics absorbed
Xarm_in in mid coil l=53p q=15 cp=1f
Xarm_out mid out coil l=53p q=15 cp=1f

* BYPASS
* 44 pH series coil tunes out the port capacitance of the bypass in the reference state
Xbypass_coil in bypass coil l=44p q=15 cp=0.5f
* Ron 33 ohm, Coff 4.0 fF, resonates with the arms above the band
Xbypass bypass gate_bypass out gnd sg13_lv_nmos w=21u l=0.13u ng=21
* 2.7 kohm, gate time constant about 150 ps
Xbypass_rg ctl_n gate_bypass gnd rhigh w=0.5u l=0.75u b=0

* SHUNT
* 25 fF
Xshunt_cap mid shunt cap_cmim w=4.00u l=4.00u
* Ron 50 ohm, small against the capacitor's 107 ohm
Xshunt shunt gate_shunt gnd gnd sg13_lv_nmos w=14u l=0.13u ng=14
* 4.1 kohm, gate time constant about 150 ps
Xshunt_rg ctl gate_shunt gnd rhigh w=0.5u l=1.17u b=0

* DC RETURNS
* about 16 kohm, far above the 50 ohm ports
Xreturn_mid mid gnd gnd rhigh w=0.5u l=5u b=0
* About 1.9 kohm. The shunt switch's gate edge kicks this node by 40 mV, and a
* 16 kohm return left it drifting through the next slot's window.
Xreturn_shunt shunt gnd gnd rhigh w=0.5u l=0.55u b=0
.ends bit22p5
