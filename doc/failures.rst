Design failures
===============

Each entry is a failure met on the schematic, with its cause and the fix. The runs are ``signoff sim signoff/rx_chain.toml BENCH --corner CORNER`` unless an entry says otherwise.

Bit bench with twelve ports did not finish
------------------------------------------

The first ``bits`` bench put the five bits and the whole phase shifter in one deck with twelve S-parameter ports. Its operating point failed, fell into the slow transient fallback, and the run was stopped after ten minutes. Taken apart, each piece reached its operating point in under a second, and the cause was not found. The bench now drives each bit alone through 50 ohm resistors from an AC source at one end, then at the other, and takes S21, S11 and S22 from the node voltages. It runs in about a second. The whole phase shifter is characterised in the chain.

Slow gates on the 90 and 180 deg bits
-------------------------------------

With inverters of 4 um PMOS and 2 um NMOS, the 90 deg bit's low-pass gates took 1.3 ns at tt to come within 1% of the rail, against 1.2 ns allowed at ss_cold. Each driver output carries two switch gates of 67 to 71 um, about 0.35 pF behind their rhigh resistors, and the PMOS set a time constant near 0.3 ns. Both inverters are now 16 um PMOS and 8 um NMOS, and the latest settling at tt is 0.86 ns.

Settling rule that tripped on a wandering gate
----------------------------------------------

The first steering measurement took a slot's gates as settled at the first return into the 1% band after the guard time. On the 90 deg bit's slow gates it opened the window on one such return, then found a gate leaving the band 3 ps later and reported the window as cut by the next gate edge. A gate is now settled at the sample after its last excursion from the band within the slot, and ``tests/test_steering.py`` holds a gate that crosses the band edge several times.

Pulse train that stopped the transient
--------------------------------------

Bit 0 of the steering code was a ``pulse`` source with a count of 16, so that slots 32 and 33 carry code 0. At a 0.25 ps maximum step the transient stopped at 64 ns, the end of that pulse train, with a timestep too small at the logic supply. The same deck with bit 0 written as a PWL runs to the end. Bits 1 to 4 need no count, because their next pulses fall after the run.

Switched nodes drifting through the window
------------------------------------------

At a 0.5 ps step the transient's relative phases differed from the AC phases by up to 1.6 deg, and a 0.25 ps step did not move the difference. The difference grew in steps of 0.25 and 0.5 deg wherever the 45 and 90 deg bits changed state. The gate edges kick the floating nodes of the off path by 40 to 80 mV (the small bits' shunt nodes and the 90 and 180 deg bits' high-pass and low-pass inner nodes), and 16 kohm DC returns left them decaying with a time constant near 2.7 ns, so the off switches' junction capacitance was still moving during the window. Those returns are now 1.9 kohm. The transient then agrees with AC within 0.09 deg at tt, and the rms phase error at tt fell from 5.6 to 3.8 deg.

Small bits that shrank at the slow corners
------------------------------------------

At ss_hot the 22.5, 45 and 11.25 deg bits gave 18.3, 39.6 and 7.7 deg, so the step from code 31 to code 0 fell out of order (steer 30 of 32) and the rms phase error reached 12.15 deg. The bits were run with one corner setting changed at a time. cap_cmim at wcs added 0.35 to 0.7 deg, while the gate drive of 1.08 V took 1.4 to 2.6 deg and 85 C another 0.9 to 1.7 deg. The cause is the bypass switch. Its Ron of 25 to 50 ohm sat across arms of about 60 ohm reactance, so the reference state's phase followed Ron, which rises about 40% at ss_hot. These attempts fell short:

- A wider bypass switch alone (45 deg bit, 28 to 36 um) cut the bit's spread over the corners from 7.9 to 6.75 deg only, with its match at -11.0 dB. A wider shunt switch alone (18 to 24 um) gave 6.8 deg.
- A capacitor across the whole 45 deg bit (cap_cmim 3 um) cut the spread to 1.6 deg, but the shifted state lost 3.0 to 3.6 dB and the match fell to -7 to -9 dB. Once the rest was retuned, the phase error across the band reached 7 deg. A capacitor across the bypass switch alone gave the same losses.
- Values fitted at tt, ss_hot and ff_cold alone left a thermal drift that made ff_hot the worst corner (45 deg bit, -2.49 deg).

The fix is a large series coil in the bypass branch (186, 231 and 210 pH), which keeps the branch mostly reactive so that the reference phase hardly follows Ron, with smaller bypass switches and shunt switches of 69, 35 and 44 um. The values were fitted at all five corners. The bits now stay within 1.55 deg of their values at every corner, and their errors sum to no more than 3.54 deg. The rms phase error is 2.62 deg at ss_hot, and steer reads 32 at ss_hot and ss_cold.

Output match at the fast corners
--------------------------------

The output L-match was tuned at tt, and S22 reached -5.83 dB at ff_cold and -6.04 dB at ff_hot, against -7 dB. The output stage had no damping across its load coil, so its collector impedance moved with the stage's gain. These attempts fell short:

- A damping resistor alone (270 ohm to 1.7 kohm) with the L-match re-centred brought S22 to -12.3 dB at 270 ohm and -9.9 dB at 460 ohm. The VGA's gain at ss_hot fell from 9.0 to 5.6 and 6.6 dB, which puts the chain's worst gain near -8.2 dB against -8 dB.
- Larger load resistors in the input and tuning stages, to win that gain back, gave only 0.4 dB at ss_hot and worsened the VGA's input match to -11.2 dB.
- Output units at 1 mA with 650 ohm of damping met every row, but the chain's worst gain at ss_hot was -7.21 dB, too thin a margin before extraction.
- A 48 pH second interstage coil gave 15.2 dB of VGA gain at tt, but the phase variation at ff_hot rose to 4.23 deg against 5 deg.

The fix is a 460 ohm rppd across the output load coil, output units at 1 mA (a 20-finger reference), the L-match at 150 pH and 43 fF, and the second interstage coil at 46 pH. S22 is now -9.40 dB at ff_cold, the worst corner. The chain's worst gain is unchanged at ss_hot, and the supply power rose from 22.49 to 24.37 mW at tt.

Device probes lost in the extracted cores
-----------------------------------------

The first run of ``signoff run signoff/vga.toml`` on the drawn cores stopped at every corner with ``no such device or model name q.xvga.xin.xq1.qnpn13g2``. The ``vga`` and ``dc`` benches read each stage's current and each base current from the HBTs' own ``[ic]`` and ``[ib]``, but the extracted netlists number their devices afresh. Both benches now read the node voltages, which keep their names, take each stage's current from the resistor of its load coil (which stays outside the cores), and take each base current from the drop over its base resistor at the resistor's nominal value. The sign of a base current is exact, and its size is within the rppd corner.

Output match detuned by the drawn output core
---------------------------------------------

With the cores extracted, the chain's output return loss fell from -9.40 to -6.19 dB at ss_cold and -6.55 dB at ss_hot, and from -12.49 to -7.77 dB at tt. The drawn output core adds about 9 fF of wiring on its collector and 9 fF on its feed node, which pulled the L-match's resonance down. The L-match was swept on the extracted cores with the ``vga`` bench (the shunt coil from 115 to 145 pH, the series capacitor from 5.0 to 7.2 um a side) at tt, ss_cold, ss_hot and ff_cold, and 128 pH with a 5.4 um (45 fF) capacitor was kept. The chain's output return loss is now -9.38 dB at ff_cold, its worst corner.

Phase variation against the cap corner
--------------------------------------

With the cores extracted, ``make crossings`` gave a chain phase variation over the control span of 6.22 deg for ss_hot transistors and HBTs with bcs resistors and capacitors, against 5 deg, while the five corners stayed at or under 4.25 deg (ff_hot). Lg had been chosen at 50 pH from the sweep of the VGA alone between 50 ohm ports, and in the chain, where the VGA sees the phase shifter's output instead, the same Lg over-compensated at the hot corners. The smaller Cx of the bcs corner pushed the hot case further. Lg was swept in the chain with the cores extracted, with ``signoff sim signoff/rx_chain.toml vga_sweep`` at the five corners and the supply crossings, and the passive crossings run from its decks as ``bench/crossings.py`` does. The table gives the phase variation in deg. 45 pH was not run at the other crossings.

============ ===================== ==================================== ===============================
Lg (pH)      worst of the corners  ss_hot with bcs passives             worst other crossing
============ ===================== ==================================== ===============================
30           3.32 (ss_cold)        2.08                                 3.70 (ss_cold at 1.75 V)
35           2.69 (ff_hot)         3.25                                 3.04 (ff_hot at 1.55 V)
40           3.32 (ff_hot)         4.33                                 3.76 (ff_hot at 1.55 V)
45           3.84 (ff_hot)         5.31
50           4.25 (ff_hot)         6.21                                 4.86 (ff_hot at 1.55 V)
============ ===================== ==================================== ===============================

Lg is now 35 pH, which keeps every corner and crossing at or under 3.25 deg. Cx in the drawn core was kept. The smaller Lg also raises the VGA's gain at tt from 14.20 to 14.89 dB and its range, and the chain rows, Rollett K and the kick decay were run again at tt, ss_hot and ff_cold with no row near its limit. With Lg left out the variation is 7.9 to 10.8 deg at the five corners, so the planted fault still fails.

Bandgap stuck at a low state when cold
--------------------------------------

The first Brokaw core on the gate rail had a plain start-up kick that released once the core drew any current. At -40 C and vdd 1.55 V it released too early, and vref stayed at 0.63 to 0.71 V instead of 1.1 V. The ``rail_dc`` bench caught it, because it takes its figures at the end of a transient from vdd at 0 rather than from an operating point. The core's output PMOS is now four times its amplifier's load, so no low state is stable, and the kick only starts it.

Bandgap reference spread over mismatch
--------------------------------------

With one npn13G2 unit against eight, vref spread by 18 mV (one sigma) over the ten samples at tt, because each unit's area varies by about 10% and the PTAT voltage carries that difference scaled up by the resistor ratio. The core then had 8 units against 64, and the spread was 4 to 6 mV, with the rail's spread over the samples 5.6 mV (``signoff sim signoff/rx_chain.toml rail_dc --corner tt --samples 10``). Those 72 HBTs slowed every chain operating point, so the core is now 16 units against 16, the smallest offset that 32 units allow, with the ratio made by the collector loads. A ratio of 8 that way gave 8.1 mV over the ten samples, because most of the current then runs on the undegenerated side and the amplifier's offset moves vref further. A ratio of 32 with a 32/2 um input pair lowers the PTAT gain on the HBT offset from 6.8 to 3.9, and the rail now spreads by 3.4 mV (one sigma) over the ten samples. Over 60 seeds of the bandgap alone vref spreads by 5.4 mV against 8.3 mV for 8 units against 64.

Bandgap loop margin at ff_cold
------------------------------

The Brokaw core's own amplifier loop had 18 deg of phase margin at ff_cold with a 0.34 pF Miller capacitor, and 1.4 pF brought it over 45 deg. With the 16 against 16 core and its tracking capacitor (below), 1.4 pF left ff_cold at 44 deg at vdd 1.75 V, and the Miller capacitor is now 2.4 pF. Scratch runs that break the loop at the core's bases by double injection (Middlebrook's method) give 53.9 to 65.8 deg over the five corners and vdd 1.55 to 1.75 V, the crossing at 2.6 to 6.8 MHz. No bench of the project's runs that loop. The ``rail_start`` and ``rail_dc`` transients show no ringing at any corner.

Bandgap start-up overshoot
--------------------------

With the collector loads at a 16:1 or 32:1 ratio, the low side's collector sits behind about 500 kohm and lagged the 1 us vdd ramp of ``rail_start``. The amplifier read the lag as too little current, and the rail overshot to 1.36 V at ff_hot with a ratio of 16 and to 1.50 V with 32. About 1.4 pF of cap_cmim from vdd to that collector makes it follow the ramp, and the rail now settles without overshoot in at most 3.1 us (ss_hot). A 1.8 pF capacitor overcompensated and stretched the settling to 4.5 us. The 8 against 64 core had peaked at 1.227 V at ff_hot.

Resistor instances in the steering transient
--------------------------------------------

A first cut of the 16 against 16 core split the 32:1 load into unit resistors, and each rppd instance cost the 3 ns steering probe about 140 ms against about 47 ms for an HBT, which took most of the saving. Each load is now one body (a double-width unit and a 16-segment meander), and the PTAT resistor is one instance.

Rail ringing through the reference
----------------------------------

The regulator's input pair swings its tail node when the rail moves, and that swing reached vref through the reference-side gate and rang against the bandgap's output near 30 MHz. A 50 kohm and 2.4 pF filter on the reference input stopped it.

Rail designs that missed their loop rows
----------------------------------------

A second regulator, drawn up alongside the one kept, used an lv PMOS input pair and a source follower driving a 1400 um hv PMOS pass device. Its loop crossed 9.6 MHz at ss_cold with the steering load, against 20 MHz, could not carry 1 mA at ss_cold (the rail fell to 0.99 V, because the follower's Vsg at -40 C left the pass gate no room at 1.55 V), and let the rail sag by 16.8 mV over the 32-code ramp at ff_hot. Along the way it showed two more faults: a pass gate driven as a current mirror put a pole under 1 MHz at the idle current, and an error amplifier with a gain of about 16 let the rail follow vdd by 3%. The kept design uses an hv NMOS pair biased by a current that rises with temperature, a lag network, and a five-to-one mirror into a 200 um pass device, and it meets every row of the rail at every corner.

Emitter buses left out of the extracted VGA
-------------------------------------------

Extraction is capacitance only, so the drawn Metal2 emitter buses carried no inductance, and about 15 pH in the tuning stage and 7 pH in the output stage stood unmodelled in series with Lg and Le2. They are now ``coil`` instances in ``vga.sp``, each the partial self-inductance of its bus times the share that units spread along a bus fed from one end see (about a third). With them in place Lg was re-centred from 35 to 20 pH and Le2 from 12 to 5 pH, and Le from 32 to 27 pH keeps the input stage's total. The worst phase variation of the chain's gain sweep is then 2.98 deg, at the ss_hot crossing with bcs passives (3.25 deg before). The estimate is uncertain, so it was run at half and at twice its value with Lg, Le and Le2 held:

============  ====  =======  ======  =======  ======  ===============  ===============
buses         tt    ss_cold  ss_hot  ff_cold  ff_hot  ss_hot, bcs RC   ff_cold, wcs RC
============  ====  =======  ======  =======  ======  ===============  ===============
half          2.12  3.84     1.84    2.32     2.20    1.49             3.22
as estimated  1.22  2.79     1.43    1.70     2.13    2.98             2.43
twice         1.49  1.84     3.40    0.65     3.04    5.49             1.53
============  ====  =======  ======  =======  ======  ===============  ===============

The figures are ``vga_sweep.phase_var_deg`` in deg, from ``signoff sim signoff/rx_chain.toml vga_sweep`` at each corner with the cores extracted, the crossings by swapping the passive libraries of those runs' decks. At twice the estimate the ss_hot crossing with bcs passives misses the 5 deg limit, so the bus is worth measuring or redrawing as a star fed at its middle (about 3 pH) when the amplifier is next drawn.

Steering transient past its time-out
------------------------------------

With the bandgap's 72 HBTs and the regulator in the circuit, the 68 ns steering transient took more than the bench's 25 minutes at every corner in a clean-clone ``.ci/run`` that ran beside ``make crossings``, and every steering row gave no value. The time-out was raised to 45 minutes; run alone, the five corners took 13 to 16 minutes each. It is a limit on the run, not on any figure.

Operating points lost to a NaN in the HBT model
-----------------------------------------------

With the gate rail in the chain, one operating point in 96 failed outright at ss_hot, and after the V-to-I cascode was added one at ff_hot, after gmin and source stepping and the transient fallback. The HBT model's temperature function had returned NaN on a first Newton step from all nodes at zero. A 1 Tohm shunt from every node to ground (``rshunt`` in ``[spice] options``) and ``.nodeset`` lines that start the rail at 1.2 V and the bandgap output at 1.1 V made every point of the chain and stability benches converge at the five corners and both logic supplies. The gmin stepping itself remains (``chain_op_gmin`` in ``signoff/pending``).

Operating points that need gmin stepping
----------------------------------------

Every operating point of the chain needs dynamic gmin stepping, tt included since the gate rail went in. It takes 900 to 1250 Newton iterations, 1.5 to 2 s a point, which is most of the time of the chain, stability and noise benches. A lone npn13G2 shows the cause outside the design:

.. code-block:: spice

   lone npn13G2 at 85 C with a base current source
   .lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
   .temp 85
   Vcollector collector 0 1.2
   Ibase 0 base 10u
   Xq collector base 0 0 npn13G2 Nx=1
   .control
   op
   print v(base)
   .endc
   .end

At 85 C, 60 C, 100 C and -40 C, ngspice 45 prints "The temperature limiting function received NaN" and then steps gmin, and at 27 C, the model's tnom, it does neither. A ``.nodeset v(xq.t)=0`` on the device's thermal node removes both. In the VGA alone the same nodeset on all 31 thermal nodes removed the stepping at tt and ff_hot only, and nodesets on every node from the tt solution let Newton converge directly at some corners and not at others. Nodesets on all 130 nodes from the tt solution together with the thermal nodes let the VGA converge directly at vctrl 0 at ss_hot, ss_cold and ff_cold (19 to 31 iterations), but such a list follows the extracted netlist's node names and would have to be remade with every layout change, so it was not adopted. At 27 C the bandgap alone and the gate rail fed from a fixed 1.105 V each converge directly (24 and 31 iterations) and step together, and the VGA steps at vctrl 1.2 V. There a nodeset on any of the V-to-I's four nodes, or on vdd itself, let Newton converge, so the nodesets change the solver's path rather than supply a missing DC path. No start value or DC path in the design removes the stepping at every corner, and a stepped point lands within the solver's tolerance of a direct one (13 uV on the lone device's base).

Small bits that drifted with the MIM corner
-------------------------------------------

With the switch gates held at 1.2 V at every corner, the first release's bits gave a chain rms phase error of 3.86 deg at ss_cold and 2.45 deg at ff_hot. Swapping the passive libraries in the bits' deck showed that the 45 deg bit's step moved about 4.5 deg from bcs to wcs capacitors, 2 deg from cold to hot and 1.3 deg with the MOS corner, so Ron was not the main cause. A fixed arm with a switched shunt capacitor was tried for the 45 deg bit and dropped: the step it needed left the match at -5.4 dB and the loss at 6 dB, and the step still spread by 4.4 deg over the corners. Each small bit now has a cap_cmim in series with its bypass coil and switch, so the reference state lags with the MIM corner as the shifted state does. With the bypass switch's Ron now setting the reference phase at first order, the step moves about 0.3 deg per 24 mV of gate drive.

Bits centred alone that broke the chain
---------------------------------------

Re-centring each bit alone between 50 ohm ports, with wider switches on the small bits, brought every bit within about 2 deg on the ``bits`` bench, but the chain then read 2.7 to 4.25 deg at every corner, because the bits load one another and the 45 deg bit was matched to only -10 dB. All five bits were then centred against the chain at the five corners, and the chain's rms phase error is at most 1.98 deg on the rail. The 90 deg bit alone now errs by 3.6 deg at ff_hot on the ``bits`` bench, which its neighbours make up in the chain.

Bleed for the V-to-I cascode
----------------------------

The thick-oxide cascode over the V-to-I NMOS needs a small current at vctrl 0, or its source floats up and the thin-oxide device sees the supply again. A bleed from a Widlar source spread the tuning current at vctrl 0 from 0.25 mA (ss_cold) to 0.63 mA (ff_hot), outside the dc_tune_low row, because its resistor and its ratio to iref drift with the corner. A 6:1 NMOS mirror fed from a finger on pgate tracks iref instead. At L = 0.5 um that mirror gave 42% too much bleed, because its output sits near 0.83 V and its diode near 0.37 V, and L = 4 um brought it within a few percent. A 1 um wide diode then put the feeding PMOS at 1.17 V drain to source at ff_cold, 34 mV under its rating, and a 0.5 um diode brought it to 1.02 V.

Drawn bits far off their steps
------------------------------

The five bits were drawn with DRC and LVS clean, and with their extraction the phase shifter alone read 16.7 to 21.3 deg rms (``signoff run signoff/shifter.toml``), against 1.03 deg on the schematic. At tt the 180 deg bit stepped 32 deg short and the 45 deg bit 30 deg long. Removing capacitors from the extracted 180 deg bit in scratch runs put most of it on the switches' drain-to-source capacitance: the kit's comb of 1 um fingers couples its Metal1 strips by about 0.2 fF per um of width (8.8 fF on a bare 41-finger cell), so each 82 um switch carries about 17 fF across it when off, 45% above its device capacitance. On the low-pass bits 3.6 to 5.2 fF sit across the bypass switch, which is off in the shifted state. The layout cannot remove this without other switches, so the bits' coils and capacitors must be re-centred against the extracted wrappers. Until then the chain runs on the schematic bits and the shifter row is pending.

Extracted MOS combs simulated finger by finger
----------------------------------------------

Magic extracts every finger of a drawn comb as its own device, 742 MOS in the bits where the schematic has 14, and keeps the shorted dummy HBTs around the bandgap core (60 HBTs against 32). With those netlists ``steer_short`` took 567 s at tt against 106 s, and finger-by-finger devices carry more gate capacitance than the kit's multi-finger device (about 1.1 deg more error on the 45 deg bit). ``layout/merge_fingers.py`` now merges the fingers of each device into one instance with ``ng`` and the summed junction areas, as LVS merges them, leaves out devices with every terminal on one net, and keeps every capacitor. On those netlists ``steer_short`` took 167 s with every leaf extracted.

Gate rail loop short of margin on its extraction
------------------------------------------------

With the drawn bandgap and gate rail extracted in the chain (clean-clone ``.ci/run`` of 70f4815), the rail loop's phase margin fell to 43.9 deg at ff_cold against 45, while the rail's level, settling and droop rows held. The extracted rail carries 439 fF of wiring and the amplifier's nodes pick up more, which moves the loop's second pole down. The same run's steering transient took 940 s at ff_hot against 642 s, and ``.ci/run`` took 29.3 min. The chain keeps the schematic bandgap and gate rail until the compensation is set against the extraction.

The cause was the error amplifier's output node. Removing the extracted wiring from one node at a time in scratch runs of the ``rail_loop`` deck at ff_cold and 1 mA put 10 of the lost degrees on amp_out's 40 fF (17.7 fF of it to tail, from the input pair's interleaved strips), which sits behind the 24 kohm zero resistor and sets the second pole, and 3.6 deg on tail's 64 fF. The bandgap's extraction moved the margin by under 0.01 deg. A zero resistor of 19 kohm gave 51 deg but left the crossing at 20.9 MHz, and an 8 um driver failed the crossing. The input pair is now 40 um instead of 80 um, with the tail at 100 uA to keep its gm. On the extracted bandgap and rail the margin is at least 52.0 deg (ff_cold) and the crossing at least 22.3 MHz (ss_hot), with every other rail row met (``signoff sim signoff/rx_chain.toml rail_loop`` and ``rail_dc rail_start rail_step`` at the five corners), and the chain runs on both.

Low-pass bits centred alone that broke the chain again
------------------------------------------------------

With their strap estimates in the wrappers, the three low-pass T bits were re-centred alone on their extraction between 50 ohm ports at the five corners, each within about 1 deg at tt. The chain on them then read 6.56 deg at tt (``signoff sim signoff/rx_chain.toml chain --corner tt``, the 180 and 90 deg bits schematic), the 45 deg bit stepping 9.3 deg long and the 22.5 deg bit 5.0 deg long, as in the schematic's first release. The bits match only to -11.6 dB (45 deg bit) to -15.7 dB, and they load one another. A cascade of the five bits' S-parameters in the chain's order between 50 ohm ports, in scratch runs, gave 6.33 deg for the same chain, so it stands in for the chain well enough to centre on. The three bits' coils were re-centred on that cascade at the five corners, after their capacitors had been re-sized alone (bypass and shunt sides 6.70 and 4.70 um on the 22.5 deg bit, 5.60 and 5.40 um on the 45 deg bit, 11.80 and 2.10 um on the 11.25 deg bit).

Series switches that leaked through their combs
-----------------------------------------------

With coils and capacitors re-centred alone on the extraction, the 180 deg bit still lost 9.4 dB in the reference state and 5.8 dB shifted, against 3.7 dB on the schematic, and the 90 deg bit 4.3 and 5.4 dB. Each off series switch carried 17.2 fF of comb coupling (13.8 fF on the 90 deg bit), and at 60 GHz the off path's leak opposes the on path. Scaling those capacitors in scratch runs showed that halving them brings the 180 deg bit to 4.8 and 4.2 dB. Three changes were tried on the extracted core, re-centred each time at tt:

- Metal3 alone for the port bands and inner buses along the comb took the coupling to 14.3 fF, so most of it sits in the comb.
- Shunt switches of 16 and 30 um to ground the off path's inner nodes (series-shunt arms) gave 6.0 and 6.3 dB in the reference state, because the shunt's Ron sits in series with the off switch's capacitance at each port and its off capacitance loads the on path. They were not drawn.
- Diffusion contacts over 35% and then 20% of each finger (one centred contact) left 6.8 and 5.1 fF, because facing drain and source Metal1 then overlap by 0.3 um instead of the whole finger. At 20% the 180 deg bit loses 4.2 to 4.7 dB and the 90 deg bit 4.0 to 5.4 dB over the five corners, alone and re-centred.

The hilo combs keep the 20% contacts and the Metal3 bands. The single contact adds resistance that the capacitance-only extraction leaves out. At the extraction deck's 17 ohm a diffusion contact (22 ohm at its high corner), 41 strips a side put about 0.4 ohm at each side of an 82 um switch, against 8.5 ohm of Ron, and this is not in the netlists.

Cap slip that the drawn bit no longer shows
-------------------------------------------

The planted slip in the 45 deg bit's shunt capacitor, written in nm in the schematic, could not reach the extracted bit, so it was moved into the schematic and the layout script together as a 4.5 for 5.4 um side. On the drawn bit the chain's mid-gain rms phase error under it reached only 5.70 deg at ff_hot and the model's 2.89 deg at tt (clean-clone ``.ci/run`` of 3341ebf), and no row caught it: with its switch, straps and wiring extracted, the bit's step depends little on that capacitor (about 3 deg for 30% of its value). A slipped decimal point (0.54 um) broke the drawn cell's geometry instead, and its extraction failed, which ``make layout`` had let through because each loop ended on the last cell's status. ``make layout`` now stops on a failed extraction, the capacitor slip stays as a listed miss, and the bit's control lines swapped in its wrapper are the fault that the two rows catch (66.9 deg at tt).

In the next clean-clone ``.ci/run`` (190dcb8), with ``make layout`` stopping on a failed extraction, the same fault's build in signoff's copy of the project failed, so the fault now ends as a build error rather than a measured miss. ``make layout`` on a clean clone with the patch applied shows why: bit45's extraction fails LVS, with out joined to bypass_switch and shunt, so ``lowpass_core`` draws a short when the shunt capacitor's side shrinks to 4.5 um beside 35 shunt fingers. The script's geometry holds near the sizes it draws today and has not been made to follow every size.

Feed lines whose ground stopped at the coils
--------------------------------------------

The first floorplan stopped each feed line's Metal1 ground at the keep-out of the coils beside the signal row. That left 39 to 72 um of ungrounded line at every bit port, 13 to 34 pH each as straight bars, and the phase shifter alone read 7.59 deg rms at tt (``signoff sim signoff/shifter.toml shifter``) against 3.16 deg with 10 um ends, with its input match at -6.87 dB. The coils now sit beyond the ground strip, above and below the row, so the grounded line runs up to each core and an end is only the stretch across a core to its pin (1 to 30 um). The shifter read 3.25 deg at tt on the same bits. Each coil now reaches its pins through leads of 26 to 62 um, which count as part of the coil's value.

Large bits whose off path resonated
-----------------------------------

Re-centred alone with their 82 and 65 um switches, the 180 and 90 deg bits matched no better than -9.8 and -13 dB at their worst corners, even with the coils and capacitors tuned for match alone. The off path's switch capacitance (about 40 fF at 82 um) resonated with the low-pass arm coils near 70 GHz, so the off path loaded the port with an impedance that moved fast with frequency and corner. Wider switches (110 and 140 um, and 90 um on the 90 deg bit) gave -11.4, -9.2 and -10.0 dB, unequal paths (40 and 82 um, 50 and 100 um) -10.7 and -10.0 dB, and a 35 um 90 deg bit -13.4 dB from its Ron. Both bits now use 45 um switches. The 180 deg bit matches to -18.7 dB at its worst corner and the 90 deg bit to -13.7 dB, because each 15.5 ohm switch reflects about -17.5 dB and in the 90 deg bit's 45 deg sections the two reflections of a path add on the round trip, where in the 180 deg bit's 90 deg sections they cancel. A wider 3 um Metal1 return for the low-pass capacitor took its Q from 2.8 to 6.1. Bit90's 10 um high-pass plate at 0.3 um from the hp_mid strip broke the Metal5 spacing rule over a long run, so the plate's gap grows to 3.14 um above 10 um of side.

Small bits whose step follows Ron
---------------------------------

``bench/bit_ron.sp`` steps the drivers' supply to 1.164, 1.2 and 1.236 V through 2 ohm and reads a reference 10 um switch at 66.9, 69.8 and 73.2 ohm. On the schematic at tt the small bits' steps moved by -0.069 (22.5 deg), -0.106 (45 deg) and -0.021 deg (11.25 deg) per percent of Ron, against 0.015. A higher Ron makes the reference state lag more, because the bypass weakens, and the shifted state lag less, because the shunt branch weakens, so both move the step the same way for every balance of the two switches, every capacitor side and every coil swept. Wider switches reached -0.032, -0.051 and -0.013 on the schematic but failed once drawn (below). The re-centred bits read -0.055, -0.058 and -0.030 deg per percent extracted. The slope stays open in ``signoff/pending``.

Schematic sizes that broke when drawn
-------------------------------------

Small-bit sizes centred on the schematic erred by +13.6 deg (45 deg bit) and +12.7 deg (11.25 deg bit) once extracted, and matched -7.4 and -5.7 dB. The comb couplings that the schematic leaves out (bypass_switch to out, about 0.24 fF a finger, and shunt to ground, about 0.34 fF a finger) scale with the wider switches. The sizes are now searched with those capacitors added and the coils re-centred on the extraction. ``lowpass_core`` also placed the rows above each capacitor from its nominal side, while the kit's cap_cmim cell never draws a side under 2 um, so a small capacitor's Metal5 plate ran into the out strap. The rows are now placed from the side that the cell draws.

Large bits' match after the switches were narrowed
--------------------------------------------------

With 45 um switches the 90 deg bit still matched only -13.7 dB at its worst corner. A fit of the extracted core's 8-port admittance showed a bandwidth limit rather than Ron: in the reference state the high-pass path has a deep notch at the band centre that rises to about -20 dB at the band edges and moves with the corner. Bridges across all four switches gave -15.6 dB (the low-pass bridge ran to its 1 nH limit), bridges with 90 um switches -10.3 dB, a shunt stub at lp_in and lp_out -13.4 and -15.6 dB, and high-pass shunt coils without bridges -15.3 dB, because the off high-pass path then loads the port in the shifted state. High-pass switches of 33, 70 and 90 um gave -17.0, -15.3 and -14.2 dB. The core now brings out hp_in and hp_out, the 90 deg bit has 166 pH shunt coils there and 247 pH bridges across its high-pass switches, and the 180 deg bit 199 pH shunt coils. The 180 deg bit matches to -21.7 dB at its worst corner, and the 90 deg bit to -18.2 dB, which stays a listed miss. A fit weighted on the worst corner reached -19.4 dB but put the ff_cold step at +1.46 deg against 1.5, and was not taken.

Small bits' spread over the corners
-----------------------------------

Moving one corner setting at a time from tt on the extracted 45 deg bit, the MIM corner moves its step by +1.59 and -1.64 deg, the MOS corner by -0.31 and +0.14 deg and temperature by +0.47 and -0.65 deg (22.5 deg bit +1.03/-1.07, -0.36/+0.18 and +0.51/-0.71 deg). The bypass capacitor was meant to make the reference state track the MIM corner, but extracted it moves the step the same way as the shunt capacitor: 10% more of it moves the 45 deg bit's step by +0.28 deg against the shunt capacitor's +1.30 deg. Bypass capacitor sides from 0.7 to 1.6 times, with the bypass coil re-centred each time, left 1.41 to 1.93 deg a corner, and shunt switches 1.5 and 2.2 times wider 1.64 and 1.62 deg. Coil re-centring alone held the 45 deg bit's match near -10.7 dB, and every gain in match came from weakening the bypass (27 down to 18 fingers), which raises Ron, its slope and the loss difference. That trade was taken (-12.2 dB at the worst corner), and the step and match rows of the small bits stay listed misses. A coil across the 45 deg bit's shunt switch cut its Ron slope from -0.059 to -0.045 deg per percent on the schematic without changing its sign, and was not drawn.

Cascade of bits centred alone
-----------------------------

With every bit centred alone and the feed lines drawn at the lengths the keep-outs allow, the chain read 2.85 deg rms at tt and 5.32 deg at ss_cold in the model cascade, because the 45 deg bit's -12 dB match sits between bits matched to -16 and -17 dB and its step in the cascade moved by up to 7 deg. The cascade was then trimmed by the line ahead of each bit, the only interconnect that the floorplan leaves free, in a Python cascade of the bits' and the VGA's Touchstone files that reproduces the model bench to 1e-6 deg. Lines of 330 to 360 um ahead of four bits gave 2.75 deg at the worst corner, but 1.4 mm of line costs about 0.9 dB of gain at ss_hot, where the gain row has the least margin. 360 um more line ahead of the 11.25 deg bit alone gives 3.65 deg at ss_cold, 1.38 deg at tt and 9.64 deg for the band figure, for about 0.3 dB.

Cap slip that cannot be drawn
-----------------------------

The kit's cap_cmim cell draws sides from 2 to 30 um. A decimal-point slip of the 45 deg bit's 5.51 um shunt capacitor gives 0.551 um, which the cell draws at 2 um, so bit45's extraction fails LVS (area 0.30 against 4 um2) and the fault's ``make layout`` stops, and 55.1 um is beyond the cell's largest side. A side written as the capacitance in fF (46 um) was drawn at 30 um and failed LVS the same way. The slip stays a listed miss, with its 14.4 deg move of the step on the schematic at tt.

Gain at the passive crossing after the floorplan
------------------------------------------------

On the drawn shifter before the floorplan, the chain at ss_hot transistors and HBTs with bcs resistors and capacitors read -7.97 dB at the maximum setting, 0.03 dB inside the -8 dB row, the thinnest margin of any crossing. ``make crossings`` was not rerun after the floorplan put the bits on drawn feed lines and added 360 um of line ahead of the 11.25 deg bit (about 0.3 dB, "Cascade of bits centred alone"), so the crossing went unjudged. Run alone at 7ce32c3 (the chain bench of ``slow_passives_fast`` through ``passive_case`` in ``bench/crossings.py``), code 00100 reads -8.02 dB and code 00101 -7.95 dB at vctrl 1.2 V, while the ss_hot corner with its own wcs passives reads -6.86 dB in the same run. No fix is made yet: the miss is listed in ``signoff/pending`` (``crossings_floorplan``).

Wide-line space in the cascode core
-----------------------------------

In vga_tune each strap from a CE collector to its CB emitter starts on Metal2 0.24 um above the CE emitter's own Metal2. Both are 1.85 um wide and run side by side over 1.85 um, so M2.e applies (0.24 um for a line wider than 0.39 um over more than 1 um), and the strap had been drawn 0.215 um away, to M2.b's 0.21 um. The kit's KLayout deck, as signoff runs it, reported no error, because it separates each metal from its own wide part under KLayout's default shielding, so every wide edge shields itself and M1.e, M1.f, Mn.e and Mn.f never fire. ``make layout`` now runs those four rules without shielding on every drawn cell (``layout/wide_space.py``) and stops on a violation.
