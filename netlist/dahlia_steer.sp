* One element's receive path, with the state latch between the code pins and the phase shifter
.subckt dahlia_steer rf_in rf_out code4 code3 code2 code1 code0 load rst_n vctrl iref vdd vdd_logic gnd
Xlatch load rst_n code4 code3 code2 code1 code0 state4 state3 state2 state1 state0 vdd_logic gnd state_latch
Xchain rf_in rf_out state4 state3 state2 state1 state0 vctrl iref vdd gnd rx_chain

* STATE LINES
* 100 um from the latch to each driver
Xwire4 state4 gnd cparasitic c=10f
Xwire3 state3 gnd cparasitic c=10f
Xwire2 state2 gnd cparasitic c=10f
Xwire1 state1 gnd cparasitic c=10f
Xwire0 state0 gnd cparasitic c=10f
.ends dahlia_steer
