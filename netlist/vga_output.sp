* Common-emitter output stage. The load coil and the L-match to 50 ohm sit
* outside the core.
.subckt vga_output bias base emit coll feed vdd gnd

* AMPLIFIER, five units at 1 mA
Xq1 coll base emit gnd npn13G2 Nx=1
Xq2 coll base emit gnd npn13G2 Nx=1
Xq3 coll base emit gnd npn13G2 Nx=1
Xq4 coll base emit gnd npn13G2 Nx=1
Xq5 coll base emit gnd npn13G2 Nx=1

* BASE FEED, one resistor a unit
Xrb1 bias base gnd rppd w=0.5u l=11.3u b=0 $ 6 kohm
Xrb2 bias base gnd rppd w=0.5u l=11.3u b=0
Xrb3 bias base gnd rppd w=0.5u l=11.3u b=0
Xrb4 bias base gnd rppd w=0.5u l=11.3u b=0
Xrb5 bias base gnd rppd w=0.5u l=11.3u b=0

* LOAD DAMPING
Xrload coll feed gnd rppd w=1u l=1.5u b=0 $ 460 ohm across the load coil, holds the output match over corners

* COLLECTOR FEED
Xrfeed vdd feed gnd rppd w=8u l=3.2u b=0 $ 112 ohm, VCE 1.2 V at 1.75 V
Xcfeed feed gnd cap_cmim w=20u l=20u $ 600 fF
.ends vga_output
