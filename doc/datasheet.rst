dahlia-steer datasheet
======================

dahlia-steer sets the phase and gain of one receive element of a 60 GHz phased array on IHP SG13G2. The RF path is a passive 5-bit switch-type phase shifter followed by a three-stage npn13G2 variable gain amplifier. The shifter's T-type bits sit in the order 180, 22.5, 45, 11.25 and 90 deg, switched by sg13_lv NMOS devices whose gates swing between 0 and 1.2 V. The switch drivers sit on a 1.2 V gate rail that a bandgap and a regulator on vdd hold within 2%, so the phase does not follow the logic supply. The amplifier is a common-emitter input stage, a gain-tuning cascode and a common-emitter output stage with an L-match to 50 ohm.

The tuning stage is a phase-compensated cascode. Its gain follows its emitter current, which vctrl sets, and a cap_cmim Cx at the common-base device's base together with the degeneration coil Lg cancels the phase shift that the bias-dependent base-emitter capacitance would cause. The insertion phase therefore stays flat over the gain range without a lookup table.

A state latch of five flip-flops holds the phase code. The code is taken on the rising edge of load and cleared to 00000 while rst_n is low. Code k gives a phase lag of k x 11.25 deg against code 0.

Pins
----

=========== ========= ===================== ==========================================================
pin         direction level                 notes
=========== ========= ===================== ==========================================================
rf_in       input     50 ohm, DC at 0 V     the switch channels sit at ground through the bits' DC returns
rf_out      output    50 ohm, AC coupled
code[4:0]   input     0 / vdd_logic         code[4] is the 180 deg bit, code[0] the 11.25 deg bit
load        input     0 / vdd_logic         code is taken on the rising edge
rst_n       input     0 / vdd_logic         asynchronous, low clears the state to 00000
vctrl       input     0 to 1.2 V            gain control, highest gain at 1.2 V, draws under 50 uA
iref        input     100 uA into the pin   reference current for the amplifier's bias
vdd         supply    1.55 to 1.75 V        amplifier, bandgap and gate rail
vdd_logic   supply    1.08 to 1.32 V        state latch
gnd         ground
=========== ========= ===================== ==========================================================

Operating conditions
--------------------

======================================= ===================================================
condition                               range
======================================= ===================================================
frequency                               57 to 64 GHz
vdd                                     1.55 to 1.75 V (1.65 V typical)
vdd_logic                               1.08 to 1.32 V (1.2 V typical)
junction temperature                    -40 to 85 C
iref                                    100 uA
source and load                         50 ohm
code setup to the rising edge of load   0.5 ns, as simulated in the steering transient
code hold after the rising edge of load 1.5 ns, as simulated in the steering transient
======================================= ===================================================

A row with settings (vdd 1.75 V for the ratings, vdd_logic at both ends, vdd at both ends for the rail) shows its worst setting at each corner. The corners are tt (1.65 V, 1.2 V, 27 C), ss_cold and ss_hot (1.55 V, 1.08 V, -40 and 85 C, wcs resistors, capacitors and HBTs) and ff_cold and ff_hot (1.75 V, 1.32 V, -40 and 85 C, bcs).

Results
-------

The table holds every row of ``signoff/rx_chain.toml`` and of ``signoff/vga.toml`` at each corner where the row is judged, from the run named in its first line. The samples column is the worst of ten fixed-seed mismatch samples at tt. The crossings column holds only the interconnect row's cases at the four other corners, because ``make crossings`` was not rerun in full on the floorplan (``doc/crossings.rst`` records the release before). On this release the crossing of ss_hot transistors and HBTs with bcs resistors and capacitors misses the gain row at the maximum setting: its worst code, 00100, reads -8.02 dB against -8 dB (the chain bench of that crossing run alone, extracted, as the README gives). Every locked row is met at every corner. Of the project's own rows, the bits' rows on match, on the small bits' steps away from tt and on two small bits' loss difference are missed, and ``signoff/pending`` lists each with its figure.

This release places the phase shifter on a floorplan: its bits, centred and matched alone, sit on 20 um TopMetal2 feed lines over a Metal1 ground, modelled as lines of their drawn length, and the cascade is trimmed with 360 um more line ahead of the 11.25 deg bit.

Each figure is marked by the netlist that made it: S where every block was simulated from its schematic, E where the drawn leaves (the amplifier cores, the five bits, the switch drivers, the bandgap and the gate rail) were simulated from their extracted layout with the coils, the feed lines and the levels above them as schematics, and M for the behavioural model, a scikit-rf cascade of the blocks' Touchstone files written at the same corner. The logic rows come from the RTL in Icarus and from the latch's routed layout in the kit's OpenROAD flow, and are run once, so they sit in the tt column.

.. include:: datasheet_results.rst

Behavioural model
-----------------

The model cascades the two-ports of the five bits, each with its coils, its strap estimates, its share of the floorplan's feed lines and its driver on a gate rail of its own, in both states, and of the VGA at vctrl 0.6 V, in the order of the chain. The ``model`` bench writes their Touchstone files at each corner (``bits/NAME/bit_0.s2p`` and ``bit_1.s2p``, ``vga/vga.s2p``, 57 to 64 GHz in 1 GHz steps), and ``dahlia.model.cascade`` reads them. The chain is those same blocks joined port to port, so the agreement at tt (1e-4 deg) shows only that no block couples to another outside its ports, and it cannot fail otherwise. The model earns its place on what CI does not simulate: across 57 to 64 GHz its rms phase error is at most 9.64 deg (ss_cold), against the specification's stretch goal of 10 deg, where the release before read 11.57 deg. Cascaded without their feed lines, the bits land 1.47 deg from the chain at tt, so the lines must be in the model.

Gate rail
---------

The switch drivers run from a 1.2 V rail that a regulator on vdd holds against a Brokaw bandgap (npn13G2, 16 units against 16, run at a 32:1 current ratio by their collector loads). The regulator is an hv NMOS error amplifier biased by a current that rises with temperature, a five-to-one mirror into a 200 um hv PMOS pass device, a lag network, and a bank of 147 pF of cap_cmim at the rail (0.098 mm2). The bank supplies the drivers' charge when a code changes, and the loop restores the rail between codes. The divider is the bleed, so the bandgap and the rail draw 422 uA at tt.

================================================ ===================================
figure (same run as the results)                 value
================================================ ===================================
rail, every corner, vdd 1.55 and 1.75 V          1.188 to 1.204 V
rail, ten mismatch samples at tt                 1.191 to 1.207 V
loop phase margin, no load and 1 mA              52.0 deg or more (ff_cold)
loop crossing at the 0.2 mA steering load        22.3 MHz or more (ss_hot)
settling after a 1 us vdd ramp                   2.84 us or less (ss_hot)
droop, all-bits toggle and 32-code ramp          6.2 mV or less (ff_hot)
================================================ ===================================

State latch
-----------

The latch is five ``sg13g2_dfrbpq_1`` flip-flops on vdd_logic, whose outputs drive the switch drivers' inputs on the gate rail directly. Its timing was closed in the kit's OpenROAD flow with load as a 2 ns clock and code arriving 0.5 ns before the rising edge, with a 5% derate. The worst slack is 0.23 ns at the slow corner (1.08 V, 125 C, recovery of rst_n) and 0.39 ns at the fast corner (1.32 V, -40 C). The steering transient loads every code through the latch on transistors at each corner, with the drivers on the gate rail. At ss_cold, the slowest corner, the latest gate settles 0.69 ns after its own edge and the tightest window closes 0.62 ns before the next gate edge. The rail's least value during the 34 slots is 1.186 V (ss_hot).

Curves
------

The curves below are from the same run, drawn by ``python3 -m dahlia.datasheet``.

.. figure:: datasheet/states.png

   Phase lag and gain of the 32 codes over 57 to 64 GHz at tt, vctrl 0.6 V.

.. figure:: datasheet/vga_sweep.png

   Gain and phase of the chain at code 0 and 60 GHz against vctrl, every corner.

.. figure:: datasheet/match.png

   Input and output return loss of the 32 codes at tt, vctrl 0.6 V.

.. figure:: datasheet/stability.png

   Rollett K from 1 to 100 GHz, the least over the 32 codes and vctrl 0, 0.6 and 1.2 V, every corner.

.. figure:: layout.png

   The drawn amplifier cores: vga_input, vga_tune, vga_output and vga_bias.
