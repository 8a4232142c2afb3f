* Bias for the three stages: iref is scaled up in DC-only devices, then
* PMOS mirrors feed one reference unit per stage at the stage's own current
* density, and the stages mirror it by unit count. A source-degenerated NMOS
* under a thick-oxide cascode turns vctrl into the tuning stage's current.
.subckt vga_bias iref vctrl bias_in bias_tune bias_out vcas vdd gnd rvl=5.6u noff=1

* REFERENCE
Xq0 iref iref gnd gnd npn13G2 Nx=1
Xq1 pgate iref gnd gnd npn13G2 Nx=1
Xp0 pgate pgate vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ 50 uA a finger

* INPUT STAGE REFERENCE, 0.75 mA for four units at 3 mA
Xpin bias_in pgate vdd vdd sg13_lv_pmos w=60u l=0.5u ng=15 $ 15 fingers, 0.75 mA
Xqin bias_in bin gnd gnd npn13G2 Nx=1
Xrbin bias_in bin gnd rppd w=0.5u l=11.3u b=0 $ 6 kohm, as each stage unit
Xcin bias_in gnd cap_cmim w=20u l=20u $ 600 fF

* OUTPUT STAGE REFERENCE, 1 mA for five units at 5 mA
Xpout bias_out pgate vdd vdd sg13_lv_pmos w=80u l=0.5u ng=20 $ 20 fingers, 1 mA
Xqout bias_out bout gnd gnd npn13G2 Nx=1
Xrbout bias_out bout gnd rppd w=0.5u l=11.3u b=0
Xcout bias_out gnd cap_cmim w=20u l=20u $ 600 fF

* TUNING STAGE REFERENCE, 0.05 to 0.5 mA for eight units
Xqtune bias_tune btune gnd gnd npn13G2 Nx=1
Xrbtune bias_tune btune gnd rppd w=0.5u l=11.3u b=0
Xctune bias_tune gnd cap_cmim w=20u l=20u $ 600 fF

* VCTRL TO CURRENT, mirrored six times into the tuning reference
* vgate rises towards vdd at low vctrl, so thick-oxide Xmc takes that swing and
* holds vcasc, the drain of thin-oxide Xmv, about one threshold below vdd.
Xmc vgate vdd vcasc gnd sg13_hv_nmos w=32u l=0.45u ng=8 $ wide, for Xmv's drain headroom at vctrl 1.2 V on the low supply
Xmv vcasc vctrl vsrc gnd sg13_lv_nmos w=8u l=0.5u ng=2 $ gate only, vctrl draws no DC current
Xrv vsrc gnd gnd rhigh w=1u l={rvl} b=0 $ 7.6 kohm at 5.6 um, 3.9 mA in the stage at vctrl 1.2 V
Xpv vgate vgate vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
Xpt bias_tune vgate vdd vdd sg13_lv_pmos w=48u l=0.5u ng=12 $ six times Xpv

* CASCODE BLEED
* The bleed keeps Xmc on at vctrl 0, so vcasc cannot float up. It passes
* through Xpv, and Xpt returns it six times over as the stage's 0.4 mA floor.
Xpbl bleed pgate vdd vdd sg13_lv_pmos w={4u*noff} l=0.5u ng={noff} $ 50 uA a finger
Xnbl bleed bleed gnd gnd sg13_lv_nmos w=3u l=4u ng=6 $ narrow and long, so bleed sits near vcasc and Xpbl stays under 1.2 V
Xnbo vcasc bleed gnd gnd sg13_lv_nmos w=0.5u l=4u ng=1 $ a sixth of Xpbl

* CASCODE BASE, 0.15 V under vdd
Xqcas sink iref gnd gnd npn13G2 Nx=1
Xrsink vcas sink gnd rppd w=0.5u l=9.35u b=0 $ 5 kohm, keeps the sink's VCE near 1.1 V at 1.75 V
Xrcas vdd vcas gnd rppd w=0.5u l=2.6u b=0 $ 1.5 kohm at 0.1 mA
Xccas vcas gnd cap_cmim w=20u l=20u $ 600 fF, AC ground behind the damping resistor
.ends vga_bias
