Steering transient
==================

The ``steer`` bench loads the codes 0 to 31 and back to 0 into the state latch at the top level (``netlist/dahlia_steer.sp``), 2 ns a slot, with vctrl at 0.6 V. The latch is the netlist that ``make latch`` synthesises from ``rtl/state_latch.sv`` onto the kit's transistor-level standard cells. The ramp runs in four segments (codes 0 to 8, 8 to 16, 16 to 24, and 24 to 31 and 0), each its own 20.5 ns ngspice run of ``bench/steer_segment.sp``, which ``bench/steer_segments.py`` starts four at once on one thread each. A segment opens with a reset slot: rst_n is held low for the first ns with the segment's first code already on the pins, and that code is loaded at 2.5 ns. Each later code changes at the start of its slot and load rises 0.5 ns later, as a 2 ns clock. Neighbouring segments share a code, so together they load every step of the ramp once. Every pin is driven through 500 ohm with 50 ps edges, a 60 GHz tone of 20 mV enters through 50 ohm, and ``rf_out`` is loaded with 50 ohm. ``python3 -m dahlia.figures steer_segments`` reads the output and the fourteen switch gates from each segment's folder, prints the steps that each segment covers and how many advance in order, and joins them into ``states_in_order``. A gap between segments, a step covered twice and a missing step each fail the bench.

The gates move only after a rising edge of load, so each slot's gate edges are sought from its own load edge to the next one. At ss_cold the 90 and 180 deg bits' gates settle up to 2.2 ns into their slot, past its end, and are still timed from their own edges. Each slot's window opens once every gate has been within 1% of its rail since its last excursion, and not before 1 ns into the slot. It lasts 20 periods, and the measurement fails when the window does not close before the next gate edge. The phase and amplitude come from correlating the output with a 60 GHz cosine and sine over the window. A step from one slot to the next counts when the lag advances by more than 1 deg and less than 22.5 deg and both amplitudes lie within 3 dB of the mean. With load held low, the lag still moves by up to 0.02 deg between windows, and a bound of 0 deg would count that as steps (26 of 32 in the first run of the load fault). The smallest real step is about 8 deg, at ss_cold.

Maximum step
------------

The maximum step was chosen by comparing the transient's relative phases with the AC phases of the ``chain`` bench at vctrl 0.6 V, both at tt on the schematic, before the latch was placed. With the latch's flip-flops on transistors, the single 68 ns run of the whole ramp then took 9 to 11 minutes a corner.

.. list-table::
   :header-rows: 1

   * - Maximum step
     - Largest difference from AC over the 32 codes
     - Run time on one thread, approximate
   * - 0.25 ps
     - 0.09 deg
     - 4.5 min
   * - 0.5 ps
     - 0.37 deg
     - 2 min

We use 0.5 ps, which agrees with AC within the 1 deg that the bench needs and halves the run time against 0.25 ps. Both runs use trapezoidal integration. Before the switched nodes got their 1.9 kohm returns (``doc/failures.rst``), neither step came within 1 deg.
