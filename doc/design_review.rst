Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working from the specification and the plan alone. Each finding below has its failing case, its severity, the fix taken or the reason for none, and the test or run that covers it. Unless a row says otherwise, the results come from ``signoff run signoff/rx_chain.toml`` at the five corners with the amplifier cores extracted, Lg at 35 pH and the state latch in place (the run named in ``doc/datasheet_results.rst``). Rows marked as schematic-core runs were made before the cores were drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Test or run, and result now
   * - R1
     - A 70 pH Lg pins the tuning stage's transconductance at HBT currents, leaving about 3 dB of range.
     - serious
     - Lg, Cx and the current span chosen together from one sweep at tt, ss_hot and ff_cold (``make r1``, table in ``doc/r1_sweep.rst``): Lg 50 pH, Cx 7.6 fF, span 0.40 to 3.99 mA at tt. Lg was later re-centred to 35 pH in the chain against the cap corner (``doc/failures.rst``).
     - The sweep of the VGA alone, run once on the schematic cores, gave range 13.2 / 13.7 / 11.7 dB and phase spread 1.5 / 1.4 / 2.1 deg at tt / ss_hot / ff_cold with 50 pH. In the chain with 35 pH, ``vga_sweep`` gives at least 12.84 dB of range (ss_cold) and at most 2.69 deg of phase variation (ff_hot) over the five corners, against 6 dB and 5 deg, and ``make crossings`` gives at most 3.25 deg at the supply and passive crossings (ss_hot transistors with bcs passives, ``doc/crossings.rst``).
   * - R2
     - With only coils in the DC path, VCE reaches 1.73 V and the base current reverses at ff_hot.
     - serious
     - rppd collector feeds bypassed by cap_cmim, low-impedance base feeds.
     - ``dc`` bench with the project's rows, at vctrl 0 and 1.2 V: largest VCE 1.31 V (ff_cold) against 1.5 V, smallest base current 16 nA (ff_cold) against 5 nA, the cascode's common-emitter units at 0.49 V or more (ss_cold). Met at every corner.
   * - R3
     - Slots shorter than the switches' settling, so windows open on the gates' tail at ss_cold.
     - serious
     - 2 ns slots, each window timed from its own slot's gate edges, and the steering measurement fails when a window cannot close before the next gate edge. Drivers upsized to p 16 um / n 8 um.
     - ``steer`` prints each slot's gate settling beside its window's start, and through the latch the slowest slot is timed from its own load edge. At ss_cold each gate settles within 1.10 ns of its own edge (within the 1.2 ns budget), a slot's gates span 1.39 ns from the first leaving its rail to the last settling (listed in ``signoff/pending``), every window opens after its gates settle, and the tightest window closes 0.33 ns before the next gate edge.
   * - R4
     - A steering bench that never loads or resets the latch scores 0.
     - serious
     - rst_n low for the first ns, load rising 0.5 ns after each code change.
     - ``steer`` runs through the synthesised latch on the kit's transistor-level cells and reads 32 at every corner. The load-grounded copy is the ``[[fault]]`` load_ground, which reads 0 and fails ``spec:steer_typical``.
   * - R5
     - The bits' phase errors add up past the step from code 31 to 0.
     - serious
     - Per-bit budgets of 0.5 and 1 deg, the sum within 6 deg. The transient's maximum step is set by its agreement with AC.
     - The bits were re-centred after the small bits lost up to 5.4 deg at ss_hot through their bypass switches' Ron (``doc/failures.rst``). The ``model`` bench prints each bit's phase error and their sum at every corner: the sum is at most 3.54 deg (ss_hot), against 6 deg, and ``steer`` scores 32 at every corner. The 180 deg bit misses its 1 deg budget at ss_hot (1.38 deg) and the 45 deg bit its 0.5 deg budget at ff_hot (1.55 deg), both listed in ``signoff/pending``. Step choice in ``doc/steering.rst``. On the floorplanned shifter (clean-clone ``.ci/run`` of 5013100) the bits centred alone sum to 0.22 deg at tt, +3.85 deg at ss_cold and -4.23 deg at ff_hot (``bits`` bench), within 6 deg, and ``steer`` scores 32 at every corner.
   * - R6
     - Interface mismatch between shifter and VGA moves the phase by up to 4.5 deg.
     - serious
     - Each bit matched to 20 dB in both states, the VGA input to 15 dB.
     - ``rms_phase`` is at most 2.10 deg (ss_hot) over the five corners, and at most 1.41 deg over ten mismatch seeds at tt, against 8 deg. The ``model`` bench prints the full cascade against the plain sum of the 50 ohm bit phases: at most 1.92 deg apart (ss_cold) over the 32 codes and five corners. Bit matches remain short of 20 dB (listed in ``signoff/pending``). On the floorplanned shifter (clean-clone ``.ci/run`` of 5013100) ``rms_phase`` is at most 3.65 deg (ss_cold) and 1.77 deg over the ten seeds, and the bits alone match to -21.7 (180 deg), -18.2 (90 deg), -12.2 (45 deg), -15.3 (22.5 deg) and -17.3 dB (11.25 deg) at their worst corners, each a row of its own.
   * - R7
     - The model left out the wire loads between bits.
     - serious
     - Each bit sits in a wrapper (``netlist/bit_wires.sp``) with its port wire loads, used by the chain.
     - ``model_agreement`` at tt: the model lies 4e-6 deg from the chain. ``tests/test_model.py`` cascades the bits with and without their wire loads. Without them the cascade lands 0.72 deg from the chain, inside the 1 deg that the test asks it to miss, because the loads shift every code's phase nearly alike. The test fails and stays in as an expected failure, listed in ``signoff/pending``. With the floorplan's feed lines in place of the 5 fF loads (``make model-cases`` on this release), the bits cascaded without their lines land 1.47 deg from the chain at tt (2.85 against 1.38 deg) and with them 1e-4 deg, so the test passes and is no longer an expected failure.
   * - R8
     - The power figure as first defined is negative.
     - moderate
     - P = -vdd I(vdd) - vdd_logic I(vdd_logic) + vdd iref, each term checked positive.
     - ``tests/test_figures.py`` checks a known resistor and a reversed sign, which fails. ``power`` at tt: 24.43 mW against 26 mW.
   * - R9
     - Mirroring 3 to 4 mA from 100 uA runs the RF units at 0.1 mA.
     - moderate
     - iref scaled up in DC-only devices, then one reference unit a stage at the stage's own density, mirrored by unit count.
     - ``dc`` rows: the input stage stays within 2.91 to 3.24 mA, the output stage within 4.79 to 5.34 mA and the bias within 1.97 to 2.07 mA over the five corners, all within 10% of tt. The bias draws 2.02 mA at tt against the 1.5 mA budget (listed in ``signoff/pending``), and ``power`` at tt is 24.43 mW against 26 mW.
   * - R10
     - 20 points a decade can miss a resonance, and K at the ports cannot see a loop inside the cascode.
     - moderate
     - 200 points a decade, a coil model with a skin-effect branch, a kicked transient of the cascode base.
     - ``stability``: K at least 223 and delta at most 0.973 (ff_cold) over the five corners. ``tests/test_coil.py`` checks Q against frequency. ``kick`` at ff_cold with vctrl 1.2 V: the cascode base returns without ringing, with a decay ratio of 3.5e-4 against the project's row of 0.01.
   * - R11
     - A Cx fault in a drawn core cannot move the extracted chain.
     - moderate
     - The circuit fault leaves Lg out of ``vga.sp``, which stays schematic.
     - The cores are drawn (``layout/vga_cores.tcl``) and ``signoff/rx_chain.toml`` runs every chain row on their extracted netlists, while ``vga.sp`` with its coils stays schematic. ``[[fault]]`` lg_left_out still fails ``spec:vga_phase`` there, in ``signoff run signoff/rx_chain.toml``.
   * - R12
     - With the latch, the last steering window does not fit.
     - serious
     - 34 slots of 2 ns, code changing 0.5 ns before load.
     - ``steer`` runs 34 slots with code 0 in the last two, through the latch, with load rising 0.5 ns after each code change. At ss_cold the latest gates settle 2.21 ns after their code changed (slot 16), past the slot's end, and are still timed from their own load edge; the tightest window closes 0.33 ns before the next gate edge, and ``steer`` reads 32. The flow times the same constraint (``flow/constraint.sdc``) with a 5% derate: slack 0.23 ns at the slow corner and 0.39 ns at the fast corner.
   * - R13
     - Some first-round tests were asked for by no work order.
     - serious
     - The model bench prints each bit's error, their sum and the cascade against the sum of bit phases, ``tests/test_model.py`` holds the R7 test, and load tied to ground at the top level is a fault that fails steer_typical.
     - All three run: the prints at every corner in the ``model`` bench (R5, R6 above), the R7 test (a listed miss, R7 above), and the ``[[fault]]`` load_ground, caught in ``signoff run signoff/rx_chain.toml``.
   * - R14
     - Moving Lg to another emitter leaves the tuning stage without a DC path.
     - serious
     - The slip is Lg left out with the emitter tied to its return.
     - ``[[fault]]`` lg_left_out (``tests/faults/lg_left_out.patch``) fails ``spec:vga_phase``. Run once at tt, ss_hot and ff_cold: ``vga_sweep`` completed at each, with a phase variation of 4.89, 5.34 and 7.67 deg, so the row fails at ss_hot and ff_cold and Lg off by a decade was not needed (schematic cores, Lg 50 pH). With the cores extracted and Lg at 35 pH, leaving Lg out gives 7.9 to 10.8 deg at the five corners, and the entry is caught in every ``signoff run signoff/rx_chain.toml``.
   * - R15
     - The tuning current cannot hold 10% over the corners.
     - moderate
     - The 10% bound holds only the fixed stages and the bias. The tuning current is bounded by what the R1 sweep tolerates.
     - ``dc`` rows on the tuning current: 0.38 to 0.42 mA at vctrl 0 against 0.2 to 0.6 mA, and 2.71 (ss_cold) to 6.12 mA (ff_hot) at vctrl 1.2 V against 2 to 8 mA. The band comes from ``make band`` (the ``vga_band`` bench on the schematic cores at tt, ss_hot and ff_cold, Lg 35 pH), which sweeps the low end from 0.2 to 0.8 mA and the high end from 1.5 to 8.8 mA with the VGA alone. It keeps at least 7.4 dB of range with the low end at or under 0.62 mA and the high end at or over 1.86 mA. The VGA alone spreads its phase by at most 3.8 deg at tt and ss_hot over the sweep, and by up to 6.2 deg at ff_cold with the high end at 8.8 mA, where the chain's own phase row judges.
   * - R16
     - Showing that a fault moves the model needed a judge of our own.
     - moderate
     - A project row on ``model.rms_phase_deg`` at tt, and a second entry of the bit fault.
     - The ``[[fault]]`` entries bit_cap_unit (``spec:rms_phase_logic_supply``, the chain's rms phase error on the mid-gain bench at both ends of the logic supply; ``spec:rms_phase`` until the gate rail) and bit_cap_unit_model (``spec:model_rms_phase``, a project row at 9 deg) share one patch, and both were caught in ``signoff run signoff/rx_chain.toml`` on the schematic bits. On the drawn and extracted 45 deg bit the slip is a 4.5 for 5.4 um side in the schematic and the layout script, and it moves the chain's rms phase error only to 5.70 deg (ff_hot) and the model's to 2.89 deg (tt), so both entries are listed misses in ``signoff/pending``, and the entries bit_control_swap and bit_control_swap_model (the bit's control lines swapped in its wrapper) are caught on the same two rows. Under the slip the model's rms phase error was 16.2 deg at tt (one ``signoff sim`` of the model bench on a patched copy, with Lg at 50 pH). With the re-centred 45 deg bit the patch slips its 5.51 um side to 0.551 um, which the kit's cap_cmim cell cannot draw (its sides run from 2 to 30 um), so the fault's ``make layout`` fails LVS and both entries stay listed misses (clean-clone ``.ci/run`` of 5013100). On the schematic at tt the slip moves the bit's step by 14.4 deg.

Gate rail and the first release
-------------------------------

The built first release was read as a designer would read it, and the plan's section on the gate rail, the drawn phase shifter and the 6-bit version was reviewed by a reviewer who had no part in it. The results below come from ``signoff run signoff/rx_chain.toml`` with the gate rail in place and the amplifier cores extracted (Lg 20 pH), unless a row names another run. R22's 6-bit part and R25 come with the drawn phase shifter and the 6-bit version.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Test or run, and result now
   * - R17
     - The corners paired the logic supply and the passives with the transistors. With the drivers on vdd_logic, the rms phase error reached 5.62 deg at ss_cold with vdd_logic 1.32 V, and the steering transient at ss_cold with vdd 1.75 V and vdd_logic 1.32 V read 31 steps.
     - serious
     - The switch drivers sit on a 1.2 V gate rail regulated from vdd (``netlist/bandgap.sp``, ``netlist/gate_rail.sp``), and the five bits were re-centred on it against the chain at every corner. The latch stays on vdd_logic.
     - The project's row ``rms_phase_logic_supply`` judges ``chain_mid.rms_phase_deg`` (the same figure from the 32 mid-gain points alone) at every corner with vdd_logic at 1.08 and 1.32 V: at most 1.97 deg (ff_hot, 1.08 V) against 8 deg, and the two ends of the logic supply differ by at most 0.02 deg at any corner, where the first release spread from 1.11 to 5.62 deg at ss_cold. ``make crossings`` runs the chain at both ends of the logic supply at every corner and the steering transient at ss_cold and ff_hot at both ends (``doc/crossings.rst``): the chain is at most 2.68 deg over every crossing (ss_hot transistors with bcs passives) and every steering case reads 32 steps, the slowest gates settling 1.29 ns after a slot's first edge (ss_cold, vdd 1.75 V, vdd_logic 1.08 V).
   * - R18
     - The drawn emitter buses add inductance that extraction leaves out, about 15 pH in series with Lg.
     - serious
     - Each emitter bus in series with a coil is a ``coil`` in ``vga.sp`` with its partial-inductance estimate, length and width (15.4 pH for vga_tune, 7.0 pH for vga_output, 5.3 pH for vga_input). Lg was re-centred from 35 to 20 pH, Le2 from 12 to 5 pH, Le from 32 to 27 pH.
     - ``vga_phase`` is at most 2.74 deg (ss_cold) over the five corners, and ``make crossings`` gives at most 2.94 deg (slow and cold on the high supplies). With the estimate at half and twice its value (``doc/failures.rst``) the chain's phase variation stays within 5 deg at the five corners, and reaches 5.49 deg at twice the estimate at the ss_hot crossing with bcs passives, which a star-fed emitter would remove.
   * - R19
     - The model's agreement with the chain holds by construction.
     - moderate
     - None to the row. The datasheet's model section says so, and the model serves the band figure and later the 6-bit cascade.
     - ``model_agreement`` is 5e-6 deg at tt. Each bit's Touchstone run puts its driver on a gate rail of its own, so the agreement is no longer exact.
   * - R20
     - The noise figure was referred to the simulation temperature.
     - moderate
     - ``dahlia/noise.py`` takes the source resistor's own noise at the simulation temperature out and refers what the circuit adds to 290 K.
     - ``tests/test_errors.py`` holds a 10 dB matched attenuator simulated by ngspice at 290 K (noise figure 10.0 dB) and at 85 C (10.83 dB, as 1 + (L - 1) T / 290 K gives), and a known density at 85 C. ``noise_figure`` at tt reads 18.41 dB, against the stretch goal of 28 dB.
   * - R21
     - The cascode base needed gmin stepping to find its operating point.
     - moderate
     - Not fixed as planned, because the cause is in the HBT model rather than in a DC path. A lone npn13G2 fed a base current steps at every temperature but the model's 27 C, after NaN in its self-heating temperature function, and a nodeset on its thermal node removes that. With the gate rail in place every operating point of the chain steps, tt included, and nodesets at 27 C only change the solver's path (``doc/failures.rst``, "Operating points that need gmin stepping"). One operating point in 96 at ss_hot once failed outright, and a 1 Tohm shunt from every node to ground (``[spice] options`` in ``signoff/rx_chain.toml``) made every point converge.
     - Every chain run at every corner and the ten samples at tt give values. The ss_hot sample 2 case of the first release gives 2.34 deg on the extracted cores with the gate rail (``signoff sim signoff/rx_chain.toml chain --corner ss_hot --samples 10``), every sample of that seed and of seed 9001 gives a value (1.61 to 2.36 and 1.52 to 2.58 deg), and none prints a singular matrix. Listed in ``signoff/pending`` as ``chain_op_gmin``.
   * - R22
     - The bits as centred could not meet 2.8 deg for six bits, and gave 3.86 deg at ss_cold with the gates at exactly 1.2 V.
     - serious
     - The three small bits got a cap_cmim in series with their bypass coil and switch, so the reference state follows the MIM corner that moved their step most, and all five bits were re-centred against the chain at the five corners.
     - ``rms_phase`` is at most 1.97 deg (ff_hot) over the five corners on the rail, against the 2 deg target and the specification's 8 deg, and 2.68 deg at the worst passive crossing against 3 deg. The sum of the bit errors stays within 3.85 deg at every corner and crossing (``bits`` bench). With the gates driven at 1.176 and 1.224 V (the rail's 2% window, by setting the drivers' supply before the rail was in place) the chain reached 2.25 deg at ss_hot and 2.24 deg at ff_hot, because the small bits' steps move by about 0.3 deg per 24 mV of gate drive. The 6-bit model cascade comes with the 6-bit version. The floorplanned release centres each bit alone instead (R27): ``rms_phase`` is at most 3.65 deg (ss_cold, clean-clone ``.ci/run`` of 5013100) against the 2 deg target, which stays open in ``signoff/pending`` (``cascade_targets``) with the small bits' corner spread as its cause.
   * - R23
     - The gate rail sags under the drivers' steering load.
     - serious
     - A bank of 20 cap_cmim plates (147 pF, 0.098 mm2) at the rail holds the sub-ns charge, the 200 um hv PMOS pass device carries the average, the feedback divider is the 0.2 mA bleed, and the loop crosses 24 MHz or more at the steering load.
     - ``rail_step`` drives the five real drivers and bits from the rail through an all-bits toggle and the 32-code ramp: the droop is at most 8.3 mV (ff_hot) against 12 mV, the toggle drawing 0.75 to 0.92 pC. The loop's margin is 49.9 deg or more at no load and at 1 mA (ff_cold), and it crosses 24.3 MHz or more at the steering load (ss_hot). The steering transient prints the rail's minimum and each slot's gates against it: at tt the rail falls to 1.193 V and every gate sits within 8.9 mV of its rail at the close of its window; at the steering crossings the rail's least is 1.183 V (ff_hot, vdd 1.55 V).
   * - R24
     - A 64-code steering transient puts CI over 30 minutes, and the load-ground fault reran the 68 ns transient.
     - serious
     - The load-ground fault fails ``steer_short_typical``, a 12 ns run through the latch over codes 28 to 31 and back to 0 (``bench/steer_short.sp``), whose last step toggles every bit.
     - ``[[fault]]`` load_ground reads 0 steps on ``steer_short_typical`` and is caught. A clean-clone ``.ci/run`` of f169c67 took 33.7 min on 8 cores, led by the steering transient (16.0 min at ff_hot) and a cap-unit fault that reran the 96-point chain at every corner (13 min). Three changes brought it under 30 min. The logic supply row reads ``chain_mid``, the 32 mid-gain points that its figure needs, and the cap-unit fault is judged there. The bandgap's core is now 16 units against 16, which took 40 HBTs out of every run and halved the Newton iterations of a chain operating point at tt (886 to 441 on one scratch point). The whole ``.ci/run`` on a clean clone of 78f1aed took 21.5 min (1288 s), exit 0 with both configurations SIGNOFF PASS, the rows 890 s and the faults 360 s, and on one of 727e6cf, with the same figures, 20.5 min. The longest one-thread runs were the steering transient (11.2 min at ff_hot, 10.9 min at tt), the chain (2.4 min at ss_cold), stability (2.3 min at ss_cold) and the short steering run (1.8 min).
   * - R25
     - Extraction hides the inductance of the bits' drawn straps.
     - serious
     - Fixed. Each drawn strap in a bit's signal path is a series coil in the bit's wrapper (``netlist/bit_wires.sp``), with its partial inductance as a straight bar and its length by width beside it: 11.7 pH at each port of the 180 deg bit (port bands and inner bus), 13.2 pH in series with its low-pass capacitor, 2.6 and 4.3 pH at its inner pins, 9.4, 14.8, 2.2 and 4.3 pH on the 90 deg bit, and 0.8 to 3.9 pH on the small bits. Every bit's coils are centred with them in place.
     - ``signoff sim signoff/shifter.toml shifter`` at the five corners, every leaf extracted: 1.38 to 3.53 deg rms (ff_hot) against 8, and 1.89 to 3.74 deg with every estimate doubled in a copy of the wrappers. The chain at tt with every estimate doubled (a copy of ``bit_wires.sp``, ``signoff sim signoff/rx_chain.toml chain --corner tt --samples 0``) reads 1.89 deg rms phase error against 1.60 deg, and its input return loss falls from -10.24 to -7.46 dB against -7 dB, so the 180 deg bit's port straps are the estimate that the chain's input match depends on. With the large bits redrawn on 45 um switches and every bit centred alone (this release), each strap's Q follows its sheet resistance, the 180 and 90 deg bits' port straps are 6.6 pH, and the chain's input return loss is 17.5 dB or more at every corner (clean-clone ``.ci/run`` of 5013100). The doubled-estimate run was not repeated on these bits.

Drawn phase shifter and the third release
-----------------------------------------

The drawn phase shifter and the gate rail were read as a designer would read them, with the ``shifter`` bench run on a perturbed copy of the wrappers, and the plan's section on the third release was reviewed by a reviewer who had no part in it. The results below come from ``signoff sim signoff/rx_chain.toml BENCH`` and ``signoff sim signoff/shifter.toml shifter`` at the five corners, with every drawn leaf extracted and the floorplan's feed lines in place, unless a row names another run. R28, R29, R33, R34 and R35 come with the gate rail's start-up, ratings and CI work that follows.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Test or run, and result now
   * - R26
     - The feed lines were 5 fF loads with no inductance, and 25 pH at each port took the shifter to 8.82 deg at ff_hot.
     - serious
     - The floorplan (``layout/floorplan.py``, a top cell that signoff does not list) places the bit cores, every coil's footprint with its keep-out beyond a Metal1 ground strip, and 20 um TopMetal2 lines over that ground, so the ground runs up to each core. ``make layout`` prints each line, end and coil lead and fails when ``netlist/bit_feeds.sp`` differs from the drawing. ``netlist/feed_line.sp`` models each line in 20 lumped sections from the microstrip expressions (49.5 ohm, 0.128 deg per um at 60 GHz) and each ungrounded end as a straight bar.
     - The shifter alone reads 1.30 deg rms at tt and 3.52 deg at ss_cold, its worst corner, against 8, with its input match at -17.5 dB or better. The interconnect row follows in R31.
   * - R27
     - The coils were centred on the cascade, and alone the bits erred by up to 3.8 deg and matched -9.5 to -14.3 dB.
     - serious
     - Each bit is centred alone, extracted, with its straps and its share of the feed lines, and judged by rows of its own on the ``bits`` bench at every corner (step, match in both states, loss difference). The large bits moved to 45 um switches, with high-pass shunt coils and, on the 90 deg bit, bridges across the high-pass switches. bit180's port capacitance fell from 11.7 to 9.0 fF with the smaller comb, and its port coils resonate the rest. Strap Q now follows each strap's sheet resistance.
     - The 180 deg bit meets every row at every corner (match -21.7 dB at worst). The 90 deg bit meets its step and loss rows, and matches to -18.2 dB at ss_hot against -20. The small bits are centred at tt (0.03 to 0.25 deg) and meet their loss rows but the 45 deg bit (0.34 dB), miss the step at ss_cold and ff_hot (+1.71 and -2.32 deg on the 45 deg bit) and match -12.2 to -17.3 dB. Every miss is in ``signoff/pending`` with its figure. The sum of the five errors is 0.22 deg at tt, +3.85 deg at ss_cold and -4.23 deg at ff_hot.
   * - R28
     - The thin-oxide rating skips the gate rail and the logic supply.
     - moderate
     - Open.
     - Comes with the ratings over every domain.
   * - R29
     - The start-up bench runs only the fastest ramp and does not judge the peak.
     - moderate
     - Open.
     - Comes with the start-up rows over three ramps.
   * - R30
     - A -20 dB match does not make the lines phase-neutral, and a cascade of bits at -20 dB gives 1.52 deg rms median.
     - serious
     - The bits' -20 dB stays their row and -26 dB their goal. The cascade is trimmed last with the lines drawn: 360 um more line ahead of the 11.25 deg bit, chosen in a Python cascade of the bits' Touchstone files that reproduces the model bench.
     - The chain reads 0.96 to 3.65 deg rms at 60 GHz (ss_cold) against the 2 deg target and the specification's 8 deg, at both logic supplies alike. Input return loss is 17.5 dB or more at every corner (8.4 dB before). The band figure of the model is 6.81 deg at tt and 9.64 deg at ss_cold in the trim cascade, against the stretch row's 10 deg. The 2 deg target is missed because of the small bits' spread (R32).
   * - R31
     - Scaling a 50 ohm line's length cannot fail the interconnect row.
     - serious
     - The project's row ``interconnect`` on the ``chain_feed`` bench takes every line's L' 1.25 and C' 0.8 times, and the reverse, with 10 pH more at every bit port, and is judged at tt against 3 deg. ``make crossings`` runs the same cases at the other four corners.
     - 1.39 and 1.71 deg at tt, input return loss -14.6 and -14.7 dB. At the other corners (``signoff sim signoff/rx_chain.toml chain_feed --corner ss_cold,ss_hot,ff_cold,ff_hot``, the cases that ``make crossings`` runs) the worse case reads 3.92 deg at ss_cold, 1.31 deg at ss_hot, 1.71 deg at ff_cold and 3.06 deg at ff_hot, over the tt row's 3 deg at ss_cold and ff_hot, with input return loss 13.3 dB or more. ``make crossings`` was not rerun in full for this release, so ``doc/crossings.rst`` still records the drawn shifter before the floorplan.
   * - R32
     - The small bits' step follows Ron by about 3 deg over the corners.
     - serious
     - ``bench/bit_ron.sp`` measures each small bit's slope against the Ron of a reference 10 um switch with the gate supply stepped 3%. With a switched low-pass T both states move the step the same way as Ron rises, so no switch balance cancels it (``doc/failures.rst``). A bridged-T is not built.
     - -0.055, -0.080 and -0.030 deg per percent (22.5, 45 and 11.25 deg bits, extracted, tt) against 0.015. Extracted, the MIM corner moves the 45 deg bit's step by 1.6 deg either way, more than Ron and temperature together. Open in ``signoff/pending``.
   * - R33
     - The thin-oxide maximum is stated two ways.
     - moderate
     - Open.
     - Comes with the ratings over every domain.
   * - R34
     - A flat CPU budget for CI cannot hold with the steering ramp at every corner.
     - serious
     - Open.
     - Comes with CI sized for two cores. This release adds the ``bits`` bench at five corners and ``chain_feed`` at tt.
   * - R35
     - One mismatch sample's operating point fails at ss_hot with another seed.
     - serious
     - Open.
     - Comes with the 50-sample operating-point record.
   * - R36
     - On the floorplanned chain the gain at the maximum setting misses -8 dB at ss_hot with bcs passives.
     - serious
     - None yet; listed in ``signoff/pending`` (``crossings_floorplan``).
     - Worst code, 00100, -8.02 dB (``slow_passives_fast`` chain bench, run alone).
   * - R37
     - vga_tune's straps from CE collector to CB emitter sit 0.215 um from the CE emitters' Metal2, under M2.e's 0.24 um, and signoff's DRC reports nothing.
     - serious
     - Straps start 0.24 um above the emitters. ``make layout`` checks M1.e, M1.f, Mn.e and Mn.f without shielding (``layout/wide_space.py``).
     - Zero on every drawn cell. ``signoff run signoff/vga.toml`` ends SIGNOFF PASS, with 12.42 dB of range at ss_cold, extracted.
