* Drawn core of the 180 deg bit, a switched high-pass T / low-pass T with series
* switches at both ends of each path, the low-pass path selected in the shifted state.
* The coils stay outside the core (bit_wires.sp): the low-pass arms between lp_in,
* lp_mid and lp_out, the high-pass shunt coils on hp_mid, hp_in and hp_out and the port
* coils on in and out.
.subckt bit180 in out ctl ctl_n lp_in lp_mid lp_out hp_mid hp_in hp_out gnd

* LOW-PASS PATH
* Ron about 15.5 ohm at 1.2 V. At 82 um the off path's 40 fF resonated with the
* arm coils near the band and held the match to -13 dB.
Xlp_in in gate_lp_in lp_in gnd sg13_lv_nmos w=45u l=0.13u ng=45
Xlp_out lp_out gate_lp_out out gnd sg13_lv_nmos w=45u l=0.13u ng=45
* about 41 fF, 90 deg of lag with the arm coils and the switch capacitance
Xlp_cap lp_mid gnd cap_cmim w=5.15u l=5.15u

* HIGH-PASS PATH
Xhp_in in gate_hp_in hp_in gnd sg13_lv_nmos w=45u l=0.13u ng=45
Xhp_out hp_out gate_hp_out out gnd sg13_lv_nmos w=45u l=0.13u ng=45
* about 87 fF each, 90 deg of lead with the shunt coils
Xhp_cap_in hp_in hp_mid cap_cmim w=7.55u l=7.55u
Xhp_cap_out hp_mid hp_out cap_cmim w=7.55u l=7.55u

* GATE RESISTORS
* about 0.70 kohm each, gate time constant about 80 ps
Xlp_in_rg ctl gate_lp_in gnd rhigh w=1.5u l=0.62u b=0
Xlp_out_rg ctl gate_lp_out gnd rhigh w=1.5u l=0.62u b=0
Xhp_in_rg ctl_n gate_hp_in gnd rhigh w=1.5u l=0.62u b=0
Xhp_out_rg ctl_n gate_hp_out gnd rhigh w=1.5u l=0.62u b=0

* DC RETURNS
* About 1.9 kohm. The switches' gate edges kick these nodes by up to 80 mV, and
* a 16 kohm return left them drifting through the next slot's window.
Xreturn_lp lp_mid gnd gnd rhigh w=0.5u l=0.55u b=0
Xreturn_hp_in hp_in gnd gnd rhigh w=0.5u l=0.55u b=0
Xreturn_hp_out hp_out gnd gnd rhigh w=0.5u l=0.55u b=0
.ends bit180
