* Phase-compensated cascode: common-emitter units under common-base units.
* Cx at the common-base base and the degeneration coil Lg (outside, on emit)
* cancel the phase shift of the bias-dependent base-emitter capacitance, as in
* "60-GHz 5-bit Phase Shifter With Integrated VGA Phase-Error Compensation",
* Section III.
.subckt vga_tune bias vcas base emit coll feed vdd gnd cxw=2.2u

* COMMON EMITTER, eight units at 0.05 to 0.5 mA each
Xce1 mid base emit gnd npn13G2 Nx=1
Xce2 mid base emit gnd npn13G2 Nx=1
Xce3 mid base emit gnd npn13G2 Nx=1
Xce4 mid base emit gnd npn13G2 Nx=1
Xce5 mid base emit gnd npn13G2 Nx=1
Xce6 mid base emit gnd npn13G2 Nx=1
Xce7 mid base emit gnd npn13G2 Nx=1
Xce8 mid base emit gnd npn13G2 Nx=1

* COMMON BASE
Xcb1 coll cbase mid gnd npn13G2 Nx=1
Xcb2 coll cbase mid gnd npn13G2 Nx=1
Xcb3 coll cbase mid gnd npn13G2 Nx=1
Xcb4 coll cbase mid gnd npn13G2 Nx=1
Xcb5 coll cbase mid gnd npn13G2 Nx=1
Xcb6 coll cbase mid gnd npn13G2 Nx=1
Xcb7 coll cbase mid gnd npn13G2 Nx=1
Xcb8 coll cbase mid gnd npn13G2 Nx=1

* PHASE COMPENSATION
Xcx cbase gnd cap_cmim w={cxw} l={cxw} $ Cx, 7.6 fF at 2.2 um, chosen in doc/r1_sweep.rst
Xrdamp vcas cbase gnd rppd w=0.5u l=1.65u b=0 $ 1 kohm, damps the base loop

* BASE FEED, one resistor a unit
Xrb1 bias base gnd rppd w=0.5u l=11.3u b=0 $ 6 kohm
Xrb2 bias base gnd rppd w=0.5u l=11.3u b=0
Xrb3 bias base gnd rppd w=0.5u l=11.3u b=0
Xrb4 bias base gnd rppd w=0.5u l=11.3u b=0
Xrb5 bias base gnd rppd w=0.5u l=11.3u b=0
Xrb6 bias base gnd rppd w=0.5u l=11.3u b=0
Xrb7 bias base gnd rppd w=0.5u l=11.3u b=0
Xrb8 bias base gnd rppd w=0.5u l=11.3u b=0

* LOAD DAMPING
Xrload coll feed gnd rppd w=1u l=1.31u b=0 $ 410 ohm across the load coil, sets gain and Q

* COLLECTOR FEED
Xrfeed vdd feed gnd rppd w=16u l=1u b=0 $ 20 ohm, 80 mV at 4 mA
Xcfeed feed gnd cap_cmim w=20u l=20u $ 600 fF
.ends vga_tune
