* Receive path: five-bit switched phase shifter, then the three-stage VGA
.subckt rx_chain rf_in rf_out code4 code3 code2 code1 code0 vctrl iref vdd gnd
Xshifter rf_in shifted code4 code3 code2 code1 code0 vdd gnd phase_shifter
Xamplifier shifted rf_out vctrl iref vdd gnd vga
.ends rx_chain
