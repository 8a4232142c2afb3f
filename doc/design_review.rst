Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working from the specification and the plan alone. Each finding below has its failing case, its severity, the fix taken or the reason for none, and the test or run that covers it. The results were made by ``signoff run signoff/rx_chain.toml`` at the five corners on the schematic cores, before the cores were drawn, unless a row says otherwise. The README's results table gives the rows again with the cores extracted. A later step is named where the covering run does not exist yet.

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
     - Lg, Cx and the current span chosen together from one sweep at tt, ss_hot and ff_cold (``make r1``, table in ``doc/r1_sweep.rst``). Chosen: Lg 50 pH, Cx 7.6 fF, span 0.40 to 3.99 mA at tt.
     - Sweep run once: range 13.2 / 13.7 / 11.7 dB and phase spread 1.5 / 1.4 / 2.1 deg at tt / ss_hot / ff_cold (VGA alone). In the chain, ``vga_sweep`` gives at least 11.14 dB of range (ss_cold) and at most 3.63 deg of phase variation (ff_hot) over the five corners, against 6 dB and 5 deg.
   * - R2
     - With only coils in the DC path, VCE reaches 1.73 V and the base current reverses at ff_hot.
     - serious
     - rppd collector feeds bypassed by cap_cmim, low-impedance base feeds.
     - ``dc`` bench with the project's rows, at vctrl 0 and 1.2 V: largest VCE 1.31 V (ff_cold) against 1.5 V, smallest base current 18 nA (ff_cold) against 5 nA, the cascode's common-emitter units at 0.49 V or more (ss_cold). Met at every corner.
   * - R3
     - Slots shorter than the switches' settling, so windows open on the gates' tail at ss_cold.
     - serious
     - 2 ns slots, each window timed from its own slot's gate edges, and the steering measurement fails when a window cannot close before the next gate edge. Drivers upsized to p 16 um / n 8 um.
     - ``steer`` prints each slot's gate settling time beside its window's start. At ss_cold the latest settling is 1.11 ns after a gate edge (within the 1.2 ns budget, after the bits' gate resistors were resized), every window opens after its gates settle, and every window closes before the next gate edge with 0.57 ns to spare.
   * - R4
     - A steering bench that never loads or resets the latch scores 0.
     - serious
     - rst_n low for the first ns, load rising 0.5 ns after each code change.
     - Comes with the state latch. Until then the code pins drive the switch drivers directly through 500 ohm.
   * - R5
     - The bits' phase errors add up past the step from code 31 to 0.
     - serious
     - Per-bit budgets of 0.5 and 1 deg, the sum within 6 deg. The transient's maximum step is set by its agreement with AC.
     - The small bits first lost up to 5.4 deg at ss_hot through their bypass switches' Ron, and ``steer`` scored 30 there (``doc/failures.rst``). After the re-centring, the ``bits`` bench gives each bit within 1.55 deg of its value at every corner, and the five errors sum to 3.54 deg at most (ss_hot), against 6 deg. ``steer`` scores 32 at every corner. The 180 deg bit misses its 1 deg budget at ss_hot (1.38 deg, listed in ``signoff/pending``). Step choice in ``doc/steering.rst``. The model's print of each bit's error comes with the model.
   * - R6
     - Interface mismatch between shifter and VGA moves the phase by up to 4.5 deg.
     - serious
     - Each bit matched to 20 dB in both states, the VGA input to 15 dB.
     - ``rms_phase`` is at most 2.62 deg (ss_hot) over the five corners, and at most 1.25 deg over ten mismatch seeds at tt, against 8 deg. The VGA input is matched to 16.0 dB at tt. Bit matches remain short of 20 dB (worst -12.9 dB, the 90 deg bit at ss_hot, listed in ``signoff/pending``). The cascade against the sum of bit phases comes with the model.
   * - R7
     - The model left out the wire loads between bits.
     - serious
     - Each bit sits in a wrapper (``netlist/bit_wires.sp``) with its port wire loads, used by the chain.
     - The model and its test with and without the loads come with the model.
   * - R8
     - The power figure as first defined is negative.
     - moderate
     - P = -vdd I(vdd) - vdd_logic I(vdd_logic) + vdd iref, each term checked positive.
     - ``tests/test_figures.py`` checks a known resistor and a reversed sign, which fails. ``power`` at tt: 22.49 mW.
   * - R9
     - Mirroring 3 to 4 mA from 100 uA runs the RF units at 0.1 mA.
     - moderate
     - iref scaled up in DC-only devices, then one reference unit a stage at the stage's own density, mirrored by unit count.
     - ``dc`` rows: the input stage stays within 2.92 to 3.25 mA, the output stage within 4.80 to 5.35 mA and the bias within 1.95 to 2.05 mA over the five corners, all within 10% of tt. The bias draws 2.00 mA at tt against the 1.5 mA budget (listed in ``signoff/pending``), and ``power`` at tt is 24.37 mW against 26 mW.
   * - R10
     - 20 points a decade can miss a resonance, and K at the ports cannot see a loop inside the cascode.
     - moderate
     - 200 points a decade, a coil model with a skin-effect branch, a kicked transient of the cascode base.
     - ``stability``: K at least 163 and delta at most 0.973 (ff_cold) over the five corners. ``tests/test_coil.py`` checks Q against frequency. ``kick`` at ff_cold with vctrl 1.2 V: the cascode base returns without ringing, with a decay ratio of 2.7e-4 against the project's row of 0.01.
   * - R11
     - A Cx fault in a drawn core cannot move the extracted chain.
     - moderate
     - The circuit fault leaves Lg out of ``vga.sp``, which stays schematic.
     - The cores are drawn (``layout/vga_cores.tcl``) and ``signoff/rx_chain.toml`` runs every chain row on their extracted netlists, while ``vga.sp`` with its coils stays schematic. ``[[fault]]`` lg_left_out still fails ``spec:vga_phase`` there, in ``signoff run signoff/rx_chain.toml``.
   * - R12
     - With the latch, the last steering window does not fit.
     - serious
     - 34 slots of 2 ns, code changing 0.5 ns before load.
     - ``steer`` runs 34 slots with code 0 in the last two. The latch timing comes with the latch.
   * - R13
     - Some first-round tests were asked for by no work order.
     - serious
     - The model bench's prints, the R7 test and the load fault are planned with the model and the latch.
     - Comes with the model and the latch.
   * - R14
     - Moving Lg to another emitter leaves the tuning stage without a DC path.
     - serious
     - The slip is Lg left out with the emitter tied to its return.
     - ``[[fault]]`` lg_left_out (``tests/faults/lg_left_out.patch``) fails ``spec:vga_phase``. Run once at tt, ss_hot and ff_cold: ``vga_sweep`` completed at each, with a phase variation of 4.89, 5.34 and 7.67 deg, so the row fails at ss_hot and ff_cold and Lg off by a decade was not needed. With the cores extracted, the same entry is caught in every ``signoff run signoff/rx_chain.toml``.
   * - R15
     - The tuning current cannot hold 10% over the corners.
     - moderate
     - The 10% bound holds only the fixed stages and the bias. The tuning current is bounded by what the R1 sweep tolerates.
     - ``dc`` rows on the tuning current: 0.38 to 0.42 mA at vctrl 0 against 0.2 to 0.6 mA, and 2.70 (ss_cold) to 6.06 mA (ff_hot) at vctrl 1.2 V against 2 to 8 mA. The band comes from ``make band`` (the ``vga_band`` bench on the schematic cores at tt, ss_hot and ff_cold), which sweeps the low end from 0.2 to 0.8 mA and the high end from 1.5 to 8.7 mA with the VGA alone. It keeps at least 6.7 dB of range with the low end at or under 0.62 mA and the high end at or over 1.86 mA, and the phase spread at most 3.94 deg over the whole sweep.
   * - R16
     - Showing that a fault moves the model needed a judge of our own.
     - moderate
     - A project row on ``model.rms_phase_deg`` at tt, and a second entry of the bit fault.
     - Comes with the model.
