* Three-stage VGA: common-emitter input stage, phase-compensated cascode
* tuning stage, common-emitter output stage with an L-match to 50 ohm.
* lg is a parameter so that the Lg sweep can reach it. The cores take none,
* because their extracted netlists have none.
* Extraction gives each core's Metal2 emitter bus no inductance, so each bus is
* placed here as a coil in series with its emitter coil. The estimate is the
* strip's partial inductance 0.2 l (ln(2l/(w+t)) + 0.5) nH with t = 0.49 um,
* times the share that units spread evenly along a bus fed at one end see
* (about a third), with Q from the 0.088 ohm/sq sheet. The level above must
* land each emitter coil at its bus's end.
.subckt vga in out vctrl iref vdd gnd lg=20p

* CORES
Xin bias_in in_base in_emit in_coll in_feed vdd gnd vga_input
Xtune bias_tune vcas tune_base tune_emit tune_coll tune_feed vdd gnd vga_tune
Xout bias_out out_base out_emit out_coll out_feed vdd gnd vga_output
Xbias iref vctrl bias_in bias_tune bias_out vcas vdd gnd vga_bias

* INPUT MATCH
Xcbin in in_pad cap_cmim w=11.5u l=11.5u $ 200 fF block, 13 ohm at 60 GHz
Xlb in_pad in_base coil l=160p q=15 cp=2f $ Q 15, resonates the input capacitance
Xbus_in in_emit in_tap coil l=5.3p q=7 cp=0 $ Q 7, vga_input's emitter bus, Metal2 23.4 by 2.4 um, fed at its end
Xle in_tap gnd coil l=27p q=15 cp=1f $ Q 15, with the bus sets the 50 ohm real part

* FIRST INTERSTAGE
Xl1 in_coll in_feed coil l=143p q=15 cp=2f $ Q 15
Xcb1 in_coll tune_base cap_cmim w=11.5u l=11.5u $ 200 fF

* TUNING STAGE DEGENERATION
Xbus_tune tune_emit tune_tap coil l=15.4p q=7 cp=0 $ Q 7, vga_tune's emitter bus, Metal2 53.6 by 2.0 um, fed at its end
Xlg tune_tap gnd coil l={lg} q=15 cp=1f $ Q 15, the coil alone; with the bus it centres the chain's phase variation between ss_cold and ss_hot with bcs passives

* SECOND INTERSTAGE
Xl2 tune_coll tune_feed coil l=46p q=15 cp=2f $ Q 15, gain at ss_hot traded against phase spread at ff_hot
Xcb2 tune_coll out_base cap_cmim w=11.5u l=11.5u $ 200 fF

* OUTPUT MATCH
Xl3 out_coll out_feed coil l=128p q=15 cp=2f $ Q 15, shunt arm of the L-match, with the extracted output core's 9 fF on coll
Xbus_out out_emit out_tap coil l=7.0p q=7 cp=0 $ Q 7, vga_output's emitter bus, Metal2 29.2 by 2.4 um, fed at its end
Xle2 out_tap gnd coil l=5p q=15 cp=1f $ Q 15, with the bus steadies the output stage
Xcs out_coll out cap_cmim w=5.4u l=5.4u $ 45 fF, series arm of the L-match

* WIRE LOADS
Xw1 tune_base gnd cparasitic c=3f $ 30 um
Xw2 out_base gnd cparasitic c=3f $ 30 um
Xwout out gnd cparasitic c=5f $ 50 um to the pad
.ends vga
