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
