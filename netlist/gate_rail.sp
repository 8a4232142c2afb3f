* Regulated gate rail for the switch drivers, 1.2 V from vdd against vref: an NMOS
* error amplifier, a gate driver mirroring into the hv PMOS pass device, and a cap_cmim
* bank at the rail. sense and fb are joined at the level above, so a bench can break the loop there.
.subckt gate_rail vref rail sense fb vdd gnd
* The operating point starts the rail at its level. From all nodes at zero the solver met
* a NaN in the HBT model's temperature function and, at ff_hot and ss_hot, lost one point in 96.
.nodeset v(rail)=1.2
* AMPLIFIER BIAS
* (vref - Vbe)/R rises with temperature about as kT/q does, so the input pair's gm,
* and with it the loop's crossing, holds from -40 to 85 C
Xq_bias bias_coll vref bias_emit gnd npn13G2 Nx=1
Xr_bias bias_emit gnd gnd rppd w=1u l=136u b=0 $ 36 kohm, 10 uA at 27 C
Xm_bias_diode bias_coll bias_coll vdd vdd sg13_hv_pmos w=8u l=1u ng=2
Xm_bias_copy bias_gate bias_coll vdd vdd sg13_hv_pmos w=8u l=1u ng=2
Xm_tail_diode bias_gate bias_gate gnd gnd sg13_hv_nmos w=4u l=2u ng=1
* Ten times the diode, about 100 uA, so the narrower pair below keeps its gm and the crossing
Xm_tail tail bias_gate gnd gnd sg13_hv_nmos w=40u l=2u ng=10

* REFERENCE FILTER
* The input pair's tail swing reaches vref through the reference-side gate and rang
* against the bandgap's output near 30 MHz, so vref is filtered here.
Xr_filter vref vref_filtered gnd rppd w=1u l=190u b=0 $ 50 kohm
Xc_filter vref_filtered gnd cap_cmim w=40u l=40u $ 2.4 pF

* ERROR AMPLIFIER
* 40 um rather than 80 um. Behind the 24 kohm zero resistor, amp_out sets the loop's second
* pole, and the pair's drain strips and their coupling to tail moved it down on the
* extraction. The smaller pair spreads the rail a little more over mismatch.
Xm_in_fb amp_out fb tail gnd sg13_hv_nmos w=40u l=0.5u ng=4
Xm_in_ref amp_diode vref_filtered tail gnd sg13_hv_nmos w=40u l=0.5u ng=4
Xm_load_diode amp_diode amp_diode vdd vdd sg13_hv_pmos w=8u l=0.5u ng=2
Xm_load_out amp_out amp_diode vdd vdd sg13_hv_pmos w=8u l=0.5u ng=2

* COMPENSATION
* The rail's bank is the dominant pole. The amplifier's gain is high at DC and falls to
* gm times 24 kohm above 2.3 MHz, well under the crossing.
Xr_zero amp_out zero gnd rppd w=1u l=91u b=0 $ 24 kohm
Xc_zero zero gnd cap_cmim w=50u l=50u $ 3.9 pF

* GATE DRIVER
* The pass device mirrors the driver's diode five to one, so the pass gate's pole
* rides up with the load current
Xm_drive pass_gate amp_out gnd gnd sg13_hv_nmos w=10u l=0.45u ng=2
Xm_pass_diode pass_gate pass_gate vdd vdd sg13_hv_pmos w=40u l=0.45u ng=8

* PASS DEVICE
Xm_pass rail pass_gate vdd vdd sg13_hv_pmos w=200u l=0.45u ng=40

* FEEDBACK DIVIDER AND BLEED
* 5.6 kohm in all draw about 0.2 mA, which keeps the no-load loop near the steering-load one
Xr_top rail sense gnd rppd w=2u l=3.33u b=0
Xr_bottom sense gnd gnd rppd w=2u l=40u b=0

* DECOUPLING BANK
* 20 plates of 7.4 pF, 147 pF and 0.098 mm2, chosen over a faster output stage because
* it needs no extra bias current. An all-bits toggle draws 0.75 to 0.92 pC within 1 ns,
* which the bank alone supplies. Over the 32-code ramp the drivers draw about 0.1 mA on
* average, which the loop follows, and the sag that it leaves grows as 1/(fc C). 125 pF
* would hold the toggle alone; the extra plates keep toggle and ramp under 8 mV.
Xbank1 rail gnd cap_cmim w=70u l=70u
Xbank2 rail gnd cap_cmim w=70u l=70u
Xbank3 rail gnd cap_cmim w=70u l=70u
Xbank4 rail gnd cap_cmim w=70u l=70u
Xbank5 rail gnd cap_cmim w=70u l=70u
Xbank6 rail gnd cap_cmim w=70u l=70u
Xbank7 rail gnd cap_cmim w=70u l=70u
Xbank8 rail gnd cap_cmim w=70u l=70u
Xbank9 rail gnd cap_cmim w=70u l=70u
Xbank10 rail gnd cap_cmim w=70u l=70u
Xbank11 rail gnd cap_cmim w=70u l=70u
Xbank12 rail gnd cap_cmim w=70u l=70u
Xbank13 rail gnd cap_cmim w=70u l=70u
Xbank14 rail gnd cap_cmim w=70u l=70u
Xbank15 rail gnd cap_cmim w=70u l=70u
Xbank16 rail gnd cap_cmim w=70u l=70u
Xbank17 rail gnd cap_cmim w=70u l=70u
Xbank18 rail gnd cap_cmim w=70u l=70u
Xbank19 rail gnd cap_cmim w=70u l=70u
Xbank20 rail gnd cap_cmim w=70u l=70u
.ends gate_rail
