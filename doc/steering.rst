Steering transient
==================

The ``steer`` bench steps the code pins through 0 to 31, back to 0 and one more slot of 0, 2 ns a slot, with vctrl at 0.6 V. The pins are driven through 500 ohm with 50 ps edges, a 60 GHz tone of 20 mV enters through 50 ohm, and ``rf_out`` is loaded with 50 ohm. ``python3 -m dahlia.figures steer`` reads the output and the fourteen switch gates from the run folder.

Each slot's window opens once every gate has been within 1% of its rail since its last excursion in the slot, and not before 1 ns into the slot. It lasts 20 periods, and the measurement fails when the window does not close before the next gate edge. The phase and amplitude come from correlating the output with a 60 GHz cosine and sine over the window. A step from one slot to the next counts when the lag advances by more than 0 and less than 22.5 deg and both amplitudes lie within 3 dB of the mean.

Maximum step
------------

The maximum step was chosen by comparing the transient's relative phases with the AC phases of the ``chain`` bench at vctrl 0.6 V, both at tt on the schematic.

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
