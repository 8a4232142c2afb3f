* Brokaw bandgap on npn13G2 with resistor collector loads: the core's collectors sit
* near vdd, above the bases, and an NMOS amplifier holds the two collectors at one voltage
.subckt bandgap vref vdd gnd
* start the operating point on the core's working state, not its zero-current one
.nodeset v(vref)=1.1
* CORE
* 16 units against 16, with the loads setting a 32:1 current ratio. Equal halves give the
* smallest VBE offset that 32 units allow, and a ratio of 32 rather than 8 cuts the PTAT
* gain that multiplies it from 6.8 to 3.9. HBT mismatch alone spreads vref by about 5 mV
* rms over 30 seeds, against 9 mV for eight units against 64.
Xq_high1 coll_high base emit gnd bandgap_octet
Xq_high2 coll_high base emit gnd bandgap_octet
Xq_low1 coll_low base emit_low gnd bandgap_octet
Xq_low2 coll_low base emit_low gnd bandgap_octet
Xr_ptat emit_low emit gnd rppd w=1u l=279.5u b=1
* carries 33 times the low side's current, which nulls the output's slope from -40 to 85 C
Xr_sum emit gnd gnd rppd w=1u l=68u b=0

* COLLECTOR LOADS
* The amplifier holds both collectors at one voltage, so the currents go as the inverse of
* the loads: a double-width unit against 16 units in a meander. The drop stays near
* 0.3 V, which keeps each collector above the base at 1.55 V. Each rppd instance costs
* the steering transient about three HBTs, so each load is drawn as one body.
Xr_load_high vdd coll_high gnd rppd w=2u l=122u b=0
Xr_load_low vdd coll_low gnd rppd w=1u l=122u b=15
* The low side's collector sits behind 500 kohm and lagged a 1 us vdd ramp, which the
* amplifier read as too little current, so vref rose to 1.48 V and the rail to 1.50 V at
* ff_hot. About 1.4 pF to vdd makes the node follow the ramp.
Xc_track vdd coll_low cap_cmim w=30u l=30u

* AMPLIFIER
* 32u/2u rather than 16u/1u. With most of the core's current on one side there is less
* gain ahead of the pair, so its offset moves vref 1.2 times as far as with eight against 64.
Xm_in_low amp_diode coll_low tail gnd sg13_hv_nmos w=32u l=2u ng=1
Xm_in_high amp_out coll_high tail gnd sg13_hv_nmos w=32u l=2u ng=1
Xm_load_diode amp_diode amp_diode vdd vdd sg13_hv_pmos w=16u l=1u ng=1
Xm_load_out amp_out amp_diode vdd vdd sg13_hv_pmos w=16u l=1u ng=1
Xr_tail tail gnd gnd rppd w=1u l=200u b=0

* OUTPUT
* Four times the amplifier's load, so with the core off and the amplifier balanced it
* still drives vref above its final value, and the core has no state to stall in.
Xm_out vref amp_out vdd vdd sg13_hv_pmos w=64u l=1u ng=4
* The base sits at 1.04 V; the divider lifts vref to 1.10 V for the regulator's input pair
Xr_lift vref base gnd rppd w=1u l=19u b=0
Xr_base base gnd gnd rppd w=1u l=320u b=0
* 2.4 pF holds the loop's phase margin at 53 deg or more over the corners and vdd 1.55 to
* 1.75 V (Middlebrook's method, loop broken at the core's bases). With the tracking
* capacitor in, 1.4 pF left ff_cold at 44 deg.
Xc_miller amp_out vref cap_cmim w=40u l=40u

* START-UP
* Until vref passes the hv NMOS threshold, kick holds amp_out low. With an output
* device the size of the load, the core stayed off at -40 C and 1.55 V after this released.
Xm_kick_pullup kick gnd vdd vdd sg13_hv_pmos w=0.5u l=20u ng=1
Xm_kick_sense kick vref gnd gnd sg13_hv_nmos w=2u l=1u ng=1
Xm_kick amp_out kick gnd gnd sg13_hv_nmos w=1u l=1u ng=1
.ends bandgap

* Eight Nx=1 units in parallel, each its own instance so each draws its own mismatch
.subckt bandgap_octet coll base emit gnd
Xq1 coll base emit gnd npn13G2 Nx=1
Xq2 coll base emit gnd npn13G2 Nx=1
Xq3 coll base emit gnd npn13G2 Nx=1
Xq4 coll base emit gnd npn13G2 Nx=1
Xq5 coll base emit gnd npn13G2 Nx=1
Xq6 coll base emit gnd npn13G2 Nx=1
Xq7 coll base emit gnd npn13G2 Nx=1
Xq8 coll base emit gnd npn13G2 Nx=1
.ends bandgap_octet
