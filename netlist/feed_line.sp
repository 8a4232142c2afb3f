* Feed line on TopMetal2 over a Metal1 ground, as 20 lumped sections, and the short
* ungrounded strap at each end where the Metal1 ground stops at a coil's keep-out.
*
* L' and C' come from the quasi-static microstrip expressions for the effective
* permittivity and the impedance of a strip of zero thickness (Microwave Engineering,
* Pozar, Section 3.8). The strip's 3 um thickness is left out, which reads the line a
* few ohm high. The stack is from the SG13G2 Process Specification, Section 2.16:
* 9.77 um of oxide from the top of Metal1 to the bottom of TopMetal2. The oxide's
* relative permittivity of 4.15 follows from the Metal1 to Metal2 area capacitance
* (68 aF/um2, Section 2.17) over their 540 nm of oxide.
*
* Conductor loss is taken at 60 GHz from the sheet resistances of Section 2.13: the
* strip's surface resistance from TopMetal2's 11 mohm/sq over 3 um (skin depth about
* 0.37 um, so 0.088 ohm/sq), and the ground's return in Metal1 (110 mohm/sq, 0.42 um,
* no thicker than its skin depth) over the strip's width plus twice its height.
*
* feed_l_scale, feed_c_scale and feed_port_extra stay at 1, 1 and 0 in the design. The
* interconnect bench moves them to take the lines' impedance a quarter off and to add
* inductance at every bit port.

.param feed_l_scale = 1
.param feed_c_scale = 1
.param feed_port_extra = 0

.subckt feed_line a b gnd length=100u width=20u
.param h = 9.77e-6
.param er = 4.15
.param u = 'width/h'
.param ee = '(er + 1)/2 + (er - 1)/2/sqrt(1 + 12/u)'
.param z0 = 'u >= 1 ? 376.73/(sqrt(ee)*(u + 1.393 + 0.667*ln(u + 1.444))) : 59.96/sqrt(ee)*ln(8/u + u/4)'
.param lunit = 'z0*sqrt(ee)/2.9979e8*feed_l_scale'
.param cunit = 'sqrt(ee)/(z0*2.9979e8)*feed_c_scale'
.param runit = '0.0885/width + 0.110/(width + 2*h)'
.param dl = 'length/20'
.param ls = 'lunit*dl'
.param rs = 'runit*dl'
.param cs = 'cunit*dl'

* SECTIONS
Ca a gnd 'cs/2'
L1 a r1 'ls'
R1 r1 n1 'rs'
C1 n1 gnd 'cs'
L2 n1 r2 'ls'
R2 r2 n2 'rs'
C2 n2 gnd 'cs'
L3 n2 r3 'ls'
R3 r3 n3 'rs'
C3 n3 gnd 'cs'
L4 n3 r4 'ls'
R4 r4 n4 'rs'
C4 n4 gnd 'cs'
L5 n4 r5 'ls'
R5 r5 n5 'rs'
C5 n5 gnd 'cs'
L6 n5 r6 'ls'
R6 r6 n6 'rs'
C6 n6 gnd 'cs'
L7 n6 r7 'ls'
R7 r7 n7 'rs'
C7 n7 gnd 'cs'
L8 n7 r8 'ls'
R8 r8 n8 'rs'
C8 n8 gnd 'cs'
L9 n8 r9 'ls'
R9 r9 n9 'rs'
C9 n9 gnd 'cs'
L10 n9 r10 'ls'
R10 r10 n10 'rs'
C10 n10 gnd 'cs'
L11 n10 r11 'ls'
R11 r11 n11 'rs'
C11 n11 gnd 'cs'
L12 n11 r12 'ls'
R12 r12 n12 'rs'
C12 n12 gnd 'cs'
L13 n12 r13 'ls'
R13 r13 n13 'rs'
C13 n13 gnd 'cs'
L14 n13 r14 'ls'
R14 r14 n14 'rs'
C14 n14 gnd 'cs'
L15 n14 r15 'ls'
R15 r15 n15 'rs'
C15 n15 gnd 'cs'
L16 n15 r16 'ls'
R16 r16 n16 'rs'
C16 n16 gnd 'cs'
L17 n16 r17 'ls'
R17 r17 n17 'rs'
C17 n17 gnd 'cs'
L18 n17 r18 'ls'
R18 r18 n18 'rs'
C18 n18 gnd 'cs'
L19 n18 r19 'ls'
R19 r19 n19 'rs'
C19 n19 gnd 'cs'
L20 n19 r20 'ls'
R20 r20 b 'rs'
Cb b gnd 'cs/2'
.ends feed_line

* Ungrounded end of a feed, from where its Metal1 ground stops to the bit's port: a
* straight bar's partial inductance, 0.2 l (ln(2l/(w + t)) + 0.5) nH with l, w and t in mm
* (Grover), floored at a tenth of l in nH for a stub wider than it is long, and the
* strip's surface resistance over its length.
.subckt feed_end a b length=10u width=20u
.param lmm = 'length*1e3'
.param wtmm = '(width + 3e-6)*1e3'
.param grover = '0.2*lmm*(ln(2*lmm/wtmm) + 0.5)*1e-9'
.param lend = 'max(grover, 0.1*lmm*1e-9) + feed_port_extra'
L1 a r1 'lend'
R1 r1 b '0.0885*length/width'
.ends feed_end
