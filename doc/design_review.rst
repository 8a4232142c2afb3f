Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working from the specification and the plan alone. Each finding below has its failing case, its severity, the fix taken or the reason for none, and the test or run that covers it. The results are from the schematic (first-cut transistors) at tt unless a row says otherwise. A later step is named where the covering run does not exist yet.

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
     - Sweep run once: range 13.2 / 13.7 / 11.7 dB and phase spread 1.5 / 1.4 / 2.1 deg at tt / ss_hot / ff_cold (VGA alone). In the chain, ``vga_sweep`` at tt gives 13.17 dB and 0.77 deg, and all five corners hold 11.1 dB and 3.2 deg or better (one run each). The other corners come with the corner closure.
   * - R2
     - With only coils in the DC path, VCE reaches 1.73 V and the base current reverses at ff_hot.
     - serious
     - rppd collector feeds bypassed by cap_cmim, low-impedance base feeds.
     - ``vga`` bench: largest VCE 1.19 V at tt and 1.30 V at ff_hot, no base current reversed (one run each). The ``dc`` bench with its own rows comes with the corner closure.
   * - R3
     - Slots shorter than the switches' settling, so windows open on the gates' tail at ss_cold.
     - serious
     - 2 ns slots, each window timed from its own slot's gate edges, and the steering measurement fails when a window cannot close before the next gate edge. Drivers upsized to p 16 um / n 8 um.
     - ``steer``: latest settling 0.86 ns after a gate edge at tt and 1.33 ns at ss_cold, against the 1.2 ns budget (listed in ``signoff/pending``). Every window still closed before the next gate edge, with 0.45 ns to spare at ss_cold.
   * - R4
     - A steering bench that never loads or resets the latch scores 0.
     - serious
     - rst_n low for the first ns, load rising 0.5 ns after each code change.
     - Comes with the state latch. Until then the code pins drive the switch drivers directly through 500 ohm.
   * - R5
     - The bits' phase errors add up past the step from code 31 to 0.
     - serious
     - Per-bit budgets of 0.5 and 1 deg, the sum within 6 deg. The transient's maximum step is set by its agreement with AC.
     - ``bits`` bench at tt: 180 / 22.5 / 45 / 11.25 / 90 bits give 179.8 / 21.9 / 45.2 / 10.5 / 89.5 deg alone. The step from 31 to 0 is 15.6 deg at tt in ``chain``, but 23.8 deg at ss_cold, where the small bits lose phase, so ``steer`` scores 31 there and 30 at ss_hot (pending). Step choice in ``doc/steering.rst``. The model's print of each bit's error comes with the model.
   * - R6
     - Interface mismatch between shifter and VGA moves the phase by up to 4.5 deg.
     - serious
     - Each bit matched to 20 dB in both states, the VGA input to 15 dB.
     - Not met yet: worst bit match -12.1 dB (45 deg bit) and VGA input -13.5 dB over the band at tt. ``rms_phase`` at tt is 3.78 deg. Polishing the matches comes with the corner closure, and the cascade against the sum of bit phases with the model.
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
     - ``vga`` bench: input and output stages within 6% over the five corners (one run each). Bias current 2.5 mA against the 1.5 mA budget, listed in ``signoff/pending``. The ``dc`` rows come with the corner closure.
   * - R10
     - 20 points a decade can miss a resonance, and K at the ports cannot see a loop inside the cascode.
     - moderate
     - 200 points a decade, a coil model with a skin-effect branch, a kicked transient of the cascode base.
     - ``stability`` at tt: K at least 362, delta at most 0.973, met at all five corners (one run each). ``tests/test_coil.py`` checks Q against frequency. The kick bench comes with the corner closure.
   * - R11
     - A Cx fault in a drawn core cannot move the extracted chain.
     - moderate
     - The circuit fault leaves Lg out of ``vga.sp``, which stays schematic.
     - Comes with the faults and the drawn cores.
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
     - Comes with the faults.
   * - R15
     - The tuning current cannot hold 10% over the corners.
     - moderate
     - The 10% bound holds only the fixed stages and the bias. The tuning current is bounded by what the R1 sweep tolerates.
     - ``vga`` bench: tuning current at vctrl 1.2 V from 2.70 mA (ss_cold) to 6.06 mA (ff_hot). The ``dc`` rows come with the corner closure.
   * - R16
     - Showing that a fault moves the model needed a judge of our own.
     - moderate
     - A project row on ``model.rms_phase_deg`` at tt, and a second entry of the bit fault.
     - Comes with the model.
