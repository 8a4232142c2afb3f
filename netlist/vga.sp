* Three-stage VGA: common-emitter input stage, phase-compensated cascode
* tuning stage, common-emitter output stage with an L-match to 50 ohm.
* lg is a parameter so that the Lg sweep can reach it. The cores take none,
* because their extracted netlists have none.
.subckt vga in out vctrl iref vdd gnd lg=35p

* CORES
Xin bias_in in_base in_emit in_coll in_feed vdd gnd vga_input
Xtune bias_tune vcas tune_base tune_emit tune_coll tune_feed vdd gnd vga_tune
Xout bias_out out_base out_emit out_coll out_feed vdd gnd vga_output
Xbias iref vctrl bias_in bias_tune bias_out vcas vdd gnd vga_bias

* INPUT MATCH
Xcbin in in_pad cap_cmim w=11.5u l=11.5u $ 200 fF block, 13 ohm at 60 GHz
Xlb in_pad in_base coil l=160p q=15 cp=2f $ Q 15, resonates the input capacitance
Xle in_emit gnd coil l=32p q=15 cp=1f $ Q 15, sets the 50 ohm real part

* FIRST INTERSTAGE
Xl1 in_coll in_feed coil l=143p q=15 cp=2f $ Q 15
Xcb1 in_coll tune_base cap_cmim w=11.5u l=11.5u $ 200 fF

* TUNING STAGE DEGENERATION
Xlg tune_emit gnd coil l={lg} q=15 cp=1f $ Q 15, emitter lead included; 35 pH centres the chain's phase spread between ff_hot and ss_hot against bcs passives

* SECOND INTERSTAGE
Xl2 tune_coll tune_feed coil l=46p q=15 cp=2f $ Q 15, gain at ss_hot traded against phase spread at ff_hot
Xcb2 tune_coll out_base cap_cmim w=11.5u l=11.5u $ 200 fF

* OUTPUT MATCH
Xl3 out_coll out_feed coil l=128p q=15 cp=2f $ Q 15, shunt arm of the L-match, with the extracted output core's 9 fF on coll
Xle2 out_emit gnd coil l=12p q=15 cp=1f $ Q 15, steadies the output stage
Xcs out_coll out cap_cmim w=5.4u l=5.4u $ 45 fF, series arm of the L-match

* WIRE LOADS
Xwin in gnd cparasitic c=5f $ 50 um from the pad
Xw1 tune_base gnd cparasitic c=3f $ 30 um
Xw2 out_base gnd cparasitic c=3f $ 30 um
Xwout out gnd cparasitic c=5f $ 50 um to the pad
.ends vga
