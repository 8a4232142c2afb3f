* Common-emitter input stage. Le, the base coil and the load coil sit outside
* the core, which brings out base, emit, coll and the bypassed feed node.
.subckt vga_input bias base emit coll feed vdd gnd

* AMPLIFIER, four units at 0.75 mA, fT near 280 GHz
Xq1 coll base emit gnd npn13G2 Nx=1
Xq2 coll base emit gnd npn13G2 Nx=1
Xq3 coll base emit gnd npn13G2 Nx=1
Xq4 coll base emit gnd npn13G2 Nx=1

* BASE FEED, one resistor a unit to match the reference unit in vga_bias
Xrb1 bias base gnd rppd w=0.5u l=11.3u b=0 $ 6 kohm, 4 mV drop at 0.9 uA
Xrb2 bias base gnd rppd w=0.5u l=11.3u b=0
Xrb3 bias base gnd rppd w=0.5u l=11.3u b=0
Xrb4 bias base gnd rppd w=0.5u l=11.3u b=0

* LOAD DAMPING
Xrload coll feed gnd rppd w=1u l=1.42u b=0 $ 440 ohm across the load coil, sets gain and Q

* COLLECTOR FEED
Xrfeed vdd feed gnd rppd w=8u l=4.35u b=0 $ 150 ohm, VCE 1.3 V at 1.75 V
Xcfeed feed gnd cap_cmim w=20u l=20u $ 600 fF, 4.4 ohm at 60 GHz
.ends vga_input
