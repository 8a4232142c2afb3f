* Brokaw bandgap on npn13G2 with resistor collector loads: the core's collectors sit
* near vdd, above the bases, and an NMOS amplifier equalises the two collector currents
.subckt bandgap vref vdd gnd
* start the operating point on the core's working state, not its zero-current one
.nodeset v(vref)=1.1
* CORE
* Eight units against 64: a single unit's VBE mismatch, times the PTAT gain of about 7,
* spread vref by 18 mV rms over the mismatch samples, and 4 to 6 mV this way
Xq_one coll_one base emit gnd bandgap_octet
Xq_eight1 coll_eight base emit_eight gnd bandgap_octet
Xq_eight2 coll_eight base emit_eight gnd bandgap_octet
Xq_eight3 coll_eight base emit_eight gnd bandgap_octet
Xq_eight4 coll_eight base emit_eight gnd bandgap_octet
Xq_eight5 coll_eight base emit_eight gnd bandgap_octet
Xq_eight6 coll_eight base emit_eight gnd bandgap_octet
Xq_eight7 coll_eight base emit_eight gnd bandgap_octet
Xq_eight8 coll_eight base emit_eight gnd bandgap_octet
Xr_ptat1 emit_eight ptat_mid gnd rppd w=1u l=10u b=0
Xr_ptat2 ptat_mid emit gnd rppd w=1u l=10u b=0
* 6.8 times the PTAT resistor nulls the output's slope from -40 to 85 C
Xr_sum emit gnd gnd rppd w=1u l=68u b=0

* COLLECTOR LOADS
* 30 kohm drops about 0.3 V, which keeps each collector above the base at 1.55 V
* and gives the amplifier's input pair its drain headroom
Xr_load_one vdd coll_one gnd rppd w=1u l=115u b=0
Xr_load_eight vdd coll_eight gnd rppd w=1u l=115u b=0

* AMPLIFIER
Xm_in_eight amp_diode coll_eight tail gnd sg13_hv_nmos w=16u l=1u ng=1
Xm_in_one amp_out coll_one tail gnd sg13_hv_nmos w=16u l=1u ng=1
Xm_load_diode amp_diode amp_diode vdd vdd sg13_hv_pmos w=16u l=1u ng=1
Xm_load_out amp_out amp_diode vdd vdd sg13_hv_pmos w=16u l=1u ng=1
Xr_tail tail gnd gnd rppd w=1u l=200u b=0

* OUTPUT
* Four times the amplifier's load, so with the core off and the amplifier balanced it
* still drives vref above its final value, and the core has no state to stall in.
Xm_out vref amp_out vdd vdd sg13_hv_pmos w=64u l=1u ng=4
* The base sits at 1.04 V; the divider lifts vref to 1.10 V for the regulator's input pair
Xr_lift vref base gnd rppd w=1u l=20u b=0
Xr_base base gnd gnd rppd w=1u l=320u b=0
* 1.4 pF holds the loop's phase margin at 73 deg or more over the corners, where
* 0.34 pF left ff_cold at 18 deg (Middlebrook's method, loop broken at the core's bases)
Xc_miller amp_out vref cap_cmim w=30u l=30u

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
