# dahlia-steer

dahlia-steer is the 60 GHz receive-path phase and gain control of one phased-array element on IHP SG13G2. A passive 5-bit switch-type phase shifter (T-type bits in the order 180, 22.5, 45, 11.25 and 90 deg, sg13_lv NMOS switches driven from a 1.2 V gate rail regulated from vdd) is followed by a three-stage npn13G2 variable gain amplifier whose tuning stage is a phase-compensated cascode (Cx at the common-base device's base, degeneration coil Lg).

```
                 code[4:0], load, rst_n (0/vdd_logic)
                      |
                state_latch (five flip-flops, kit standard cells, on vdd_logic)
                      |
                switch_driver x5 (ctl, ctl_n) <-- gate_rail (1.2 V) <-- bandgap <-- vdd
                      |
 rf_in --> bit180 --> bit22p5 --> bit45 --> bit11p25 --> bit90 --> vga_input --> vga_tune --> vga_output --> rf_out
 50 ohm                                                               |  (Cx, Lg)  |                  50 ohm
                                                       iref --> vga_bias <-- vctrl
```

Code k asks for a phase lag of k x 11.25 deg (code[0] is the 11.25 deg bit, code[4] the 180 deg bit) and is taken on the rising edge of load. rst_n low clears the state to 00000. vctrl sets the gain from 0 to 1.2 V, highest at 1.2 V. The top level is `netlist/dahlia_steer.sp`, and `doc/datasheet.rst` has the pins, the operating conditions and every row at every corner.

## Results

The switch drivers sit on a 1.2 V gate rail (`netlist/gate_rail.sp`, an hv NMOS error amplifier and a 200 um hv PMOS pass device with a 147 pF cap_cmim bank) regulated from vdd against a Brokaw bandgap (`netlist/bandgap.sp`), so the switch gates no longer follow the logic supply, and the five bits were re-centred on that rail against the chain at every corner. The amplifier's three cores and their bias are drawn (`layout/vga_cores.tcl`), and every chain row runs on their extracted netlists, with the drawn emitter buses estimated as coils in series with Lg, Le and Le2 at the level above. The phase shifter's leaves are drawn too, and the chain runs on their extraction. The coils are lumped models, and the levels above the leaves are schematic. The state latch is synthesised from `rtl/state_latch.sv` onto the kit's transistor-level standard cells for the steering transient.

The phase shifter now sits on a floorplan (`layout/floorplan.py`): the five bit cores in a row on 20 um TopMetal2 feed lines over a Metal1 ground that runs up to each core, with every coil's footprint and keep-out beyond the ground strip and its leads drawn to its pins. `make layout` prints every line, ungrounded end and lead, and fails when `netlist/bit_feeds.sp` differs from the drawing. The lines are lumped microstrip sections (`netlist/feed_line.sp`), so the chain and the model both see lines of their drawn length. Each bit was centred and matched alone on its own rows, and the cascade was trimmed last with 360 um more line ahead of the 11.25 deg bit.

The figures after come from the whole `signoff run` in `.ci/run` on a clean clone of 5013100, at the five corners and the ten mismatch samples, with every drawn leaf extracted (the amplifier cores, the five bits, the switch drivers, the bandgap and the gate rail) and the coils, feed lines and levels above as schematics. The figures before are the drawn shifter on estimated 5 fF wire loads (clean-clone `.ci/run` of 3341ebf). Every locked row is met at every corner in both. The commit after that run removes the amplifier's own 5 fF input load (`netlist/vga.sp`), which the drawn line from the 90 deg bit now replaces. Rerun with `signoff sim` after it, the chain reads 1.46 deg rms at tt and 3.78 deg at ss_cold, -6.86 dB of gain at ss_hot and -17.56 dB of input match at worst, the interconnect row 1.73 deg, the band figure 9.58 deg at ss_cold, the phase variation 2.85 deg at ss_cold, and `signoff run signoff/vga.toml` ends SIGNOFF PASS. The other rows were not rerun after it.

| figure | bench | specification | tt, before | worst corner, before | tt, after | worst corner, after |
|---|---|---|---|---|---|---|
| steering through the latch, steps in order of 32 | steer | 32 | 32 | 32 at every corner | 32 | 32 at every corner |
| rms phase error, 32 codes, vctrl 0.6 V | chain | at most 8 deg | 1.60 deg | 3.51 deg at ss_cold | 1.38 deg | 3.65 deg at ss_cold |
| the same with vdd_logic at 1.08 and 1.32 V (the project's row) | chain_mid | at most 8 deg | 1.60 deg | 3.51 deg at ss_cold, 1.08 V | 1.39 deg | 3.65 deg at ss_cold, 1.08 V |
| rms phase error, 10 mismatch samples at tt | chain | at most 8 deg | 1.80 deg (worst sample) | | 1.77 deg (worst sample) | |
| rms gain error, 32 codes, vctrl 0.6 V | chain | at most 2 dB | 0.50 dB | 0.54 dB at ss_cold | 0.32 dB | 0.38 dB at ss_cold |
| gain at vctrl 1.2 V, worst code | chain | at least -8 dB | 0.78 dB | -6.14 dB at ss_hot | 0.38 dB | -6.83 dB at ss_hot |
| input return loss, 57 to 64 GHz, all codes | chain | at most -7 dB | -10.24 dB | -8.36 dB at ss_hot | -17.84 dB | -17.48 dB at ff_cold |
| output return loss, 57 to 64 GHz, all codes | chain | at most -7 dB | -12.56 dB | -9.36 dB at ff_cold | -12.56 dB | -9.36 dB at ff_cold |
| rms phase error with every feed line's impedance a quarter high and low and 10 pH more at each bit port (the project's row) | chain_feed | at most 3 deg | | | 1.71 deg | (tt only) |
| VGA tuning range, code 0, vctrl 0 to 1.2 V | vga_sweep | at least 6 dB | 14.66 dB | 12.32 dB at ss_cold | 14.74 dB | 12.37 dB at ss_cold |
| chain phase variation over that span | vga_sweep | at most 5 deg | 1.72 deg | 3.53 deg at ss_cold | 1.40 deg | 2.98 deg at ss_cold |
| supply power at vctrl 1.2 V, gate rail and latch included | power | at most 26 mW | 24.87 mW | (tt only) | 24.87 mW | (tt only) |
| Rollett K, 1 to 100 GHz, all codes, vctrl 0, 0.6, 1.2 V | stability | at least 1 | 896 | 405 at ff_cold | 861 | 397 at ff_cold |
| Rollett delta, same sweep | stability | at most 1 | 0.980 | 0.980 at ff_cold | 0.907 | 0.907 at ff_cold |
| noise figure at vctrl 1.2 V, worst code, referred to 290 K (estimated from `.noise`, stretch) | noise | at most 28 dB | 18.99 dB | (tt only) | 19.16 dB | (tt only) |
| model against the transistor chain, rms phase at 60 GHz (model) | model | at most 1 deg | 8e-5 deg | (tt only) | 1e-4 deg | (tt only) |
| model rms phase error across 57 to 64 GHz (model, stretch) | model | at most 10 deg | 8.54 deg | 11.57 deg at ss_cold, missed | 6.81 deg | 9.65 deg at ss_cold |
| model rms phase error at 60 GHz (model, the project's row) | model | at most 9 deg | 1.60 deg | (tt only) | 1.38 deg | (tt only) |
| latch testbench failures, unknowns after reset (Icarus) | logic | 0, 0 | 0, 0 | (run once) | 0, 0 | (run once) |
| latch routing and DRC violations (OpenROAD flow) | flow | 0 | 0 | (run once) | 0 | (run once) |
| latch worst slack with a 5% derate, slow and fast Liberty | flow | at least 0 | 0.23 ns slow, 0.39 ns fast | (run once) | 0.23 ns slow, 0.39 ns fast | (run once) |

The input match gained most, and the band figure meets its stretch row again. The chain's rms phase error misses the floorplan's 2 deg target at ss_cold and ff_hot (3.65 and 2.23 deg), because the small bits' steps spread over the corners, and the output return loss stays at 9.36 dB against the 10 dB target (`signoff/pending`, `cascade_targets`).

Each bit alone, extracted, with its straps and its share of the feed lines, between 50 ohm ports, has rows of its own on the `bits` bench (the project's, design review R27). Before is the drawn shifter's bits alone on their 5 fF loads (worst corner, from its pending rows), after is the same clean-clone run:

| bit | step error at tt, after (row 1 deg large, 0.5 deg small) | worst step error, before / after (row 1.5 and 0.75 deg) | worst match, before / after (row -20 dB) | worst loss difference, before / after (row 0.5 and 0.3 dB) |
|---|---|---|---|---|
| 180 deg | -0.13 deg | -2.61 / +0.17 deg | -9.5 / -21.7 dB | 0.64 / 0.17 dB |
| 90 deg | +0.14 deg | -1.27 / +1.03 deg | -12.1 / -18.2 dB, missed | 0.64 / 0.37 dB |
| 45 deg | -0.05 deg | -3.81 / -2.32 deg, missed | -10.5 / -12.2 dB, missed | 0.66 / 0.34 dB, missed |
| 22.5 deg | +0.25 deg | -3.29 / +1.47 deg, missed | -14.3 / -15.3 dB, missed | 0.60 / 0.30 dB, missed |
| 11.25 deg | -0.00 deg | -1.97 / -0.75 deg, missed by 0.005 deg | -10.7 / -17.3 dB, missed | 0.44 / 0.09 dB |

Every missed bit row is in `signoff/pending` with its figure. The small bits' steps follow the MIM corner by about 1.6 deg (45 deg bit) and Ron by 0.03 to 0.08 deg per percent (`bench/bit_ron.sp`), which neither their sizes nor their balance cancels in a switched low-pass T (`doc/failures.rst`). The sum of the five errors is 0.22 deg at tt, +3.85 deg at ss_cold and -4.23 deg at ff_hot.

The gate rail's rows are the project's own, the stability and start-up rows of a feedback amplifier and a self-biased block, from the same clean-clone run of 5013100, with the bandgap and the rail extracted:

| figure | bench | limit | tt | over the corners |
|---|---|---|---|---|
| rail with the drivers idle, vdd 1.55 and 1.75 V | rail_dc | 1.176 to 1.224 V | 1.193 to 1.201 V | 1.188 V (ff_hot, 1.55 V) to 1.204 V (ss_hot, 1.75 V) |
| rail over the ten mismatch samples at tt | rail_dc | 1.176 to 1.224 V | 1.191 to 1.207 V | |
| bandgap output | rail_dc | 1.089 to 1.122 V | 1.105 V | 1.100 (ff_hot) to 1.110 V (ss_hot) |
| current of the bandgap and the rail, bleed included | rail_dc | at most 500 uA | 422 uA | (tt only) |
| loop phase margin, worse of no load and 1 mA | rail_loop | at least 45 deg | 60.5 deg | 52.0 deg at ff_cold |
| loop crossing at the 0.2 mA steering load | rail_loop | at least 20 MHz | 33.8 MHz | 22.3 MHz at ss_hot |
| settling within 2% after a 1 us vdd ramp through 1 ohm | rail_start | at most 10 us | 1.23 us | 2.84 us at ss_hot |
| droop, worse of an all-bits toggle and the 32-code ramp | rail_step | at most 12 mV | 5.2 mV | 6.2 mV at ff_hot |
| largest thin-oxide terminal pair in the blocks on vdd, vdd 1.75 V | ratings | at most 1.2 V | 1.20 V | 1.20 V at every corner |
| largest thick-oxide terminal pair in the blocks on vdd, vdd 1.75 V | ratings | at most 3.3 V | 1.75 V | 1.75 V at every corner |

The largest thin-oxide pair is the gate of the VGA bias's V-to-I NMOS against its body at vctrl 1.2 V, the top of the vctrl pin's range. A thick-oxide cascode now takes the swing of the V-to-I's drain node, which sat at 1.6 V at vctrl 0 in the first release.

`signoff run signoff/vga.toml`, in the same clean-clone run, checks the drawn cores alone and ends SIGNOFF PASS: zero DRC errors and an LVS match for all four, and, with the cores extracted, a tuning range of the VGA alone between 50 ohm ports of 12.42 dB at ss_cold, its worst corner, against 6 dB (14.78 dB at tt). The cores take 1149 (vga_input), 2363 (vga_tune), 1357 (vga_output) and 4988 um2 (vga_bias); the V-to-I's cascode and bleed fit in the bias core's spare area.

The phase shifter's leaves are drawn by `layout/shifter.tcl` and checked by `signoff run signoff/shifter.toml`: zero DRC errors and an LVS match for all eight, and the phase shifter alone between 50 ohm ports, every leaf extracted and its feed lines in place, reads 1.30 deg rms at tt and 3.52 deg at ss_cold, its worst corner, against 8 deg (SIGNOFF PASS in the same run, against 1.38 and 3.53 deg before). Every chain row runs on the extracted bits, drivers, bandgap and gate rail as well as the amplifier cores. The drawn straps in the bits' signal paths are estimated as coils in the wrappers (`netlist/bit_wires.sp`, design review R25), with the Q that each strap's sheet resistance gives, and the coils were centred on each bit alone.

Signoff's DRC runs the kit's KLayout deck, which reports nothing for the wide-line space rules M1.e, M1.f, Mn.e and Mn.f (`signoff/pending`, `drc_wide_space`). `make layout` checks those four rules on every drawn cell with `layout/wide_space.py` and stops on a violation, and every drawn cell reads zero. With vga_tune's straps at M2.e's 0.24 um, `signoff run signoff/vga.toml` run alone on this release, cores extracted, ends SIGNOFF PASS with 12.42 dB of range at ss_cold, as in the clean-clone run above.

| leaf | area (um2) |
|---|---|
| bit180 | 1683 |
| bit90 | 1831 |
| bit45 | 1050 |
| bit22p5 | 951 |
| bit11p25 | 466 |
| switch_driver, each of five | 97 |
| bandgap | 37840 |
| gate_rail | 143540 |

The areas are the lvs figures of `signoff run signoff/shifter.toml`, from the drawn layouts. The drawn leaves take 188,000 um2, most of it the gate rail's 147 pF bank. The 25 coils are not drawn, and `python3 layout/coil_area.py netlist/bit_wires.sp` estimates 189,000 um2 for them as single square turns with a 10 um keep-out. The floorplan that places them, the cores and the feed lines is 2006 by 296 um. Some of its coil leads are longer than their coils can afford (up to 288 um for the 90 deg bit's port coils, `signoff/pending`, `coil_leads`), so those coils still need places beside their pins.

![The phase shifter's floorplan, then the drawn cells: the VGA cores, the bits, the switch driver, the bandgap and the gate rail](doc/layout.png)

The project's own rows hold the VGA's operating point and its cascode (design review R2, R9, R10, R15). These figures are from the same run, with the cores extracted:

| figure | bench | limit | tt | over the corners |
|---|---|---|---|---|
| largest VCE, vctrl 0 and 1.2 V | dc | at most 1.5 V | 1.19 V | 1.31 V at ff_cold |
| smallest base current | dc | at least 5 nA | 64 nA | 18 nA at ff_cold |
| VCE of the cascode's common-emitter units | dc | at least 0.4 V | 0.65 V | 0.49 V at ss_cold |
| input stage current | dc | 2.76 to 3.37 mA | 3.05 mA | 2.91 to 3.23 mA |
| output stage current | dc | 4.54 to 5.55 mA | 5.02 mA | 4.78 to 5.31 mA |
| bias current at vctrl 0 | dc | 1.80 to 2.20 mA | 2.08 mA | 2.03 to 2.13 mA |
| tuning current at vctrl 0 | dc | 0.2 to 0.6 mA | 0.41 mA | 0.38 to 0.45 mA |
| tuning current at vctrl 1.2 V | dc | 2 to 8 mA | 3.85 mA | 2.48 to 5.94 mA |
| decay of a kick on the cascode base, vctrl 1.2 V | kick | at most 0.01 | | 3.9e-4 at ff_cold (ff_cold only) |

Six planted faults are caught by `signoff run`: Lg left out of `vga.sp` fails the phase variation with the cores extracted, the 45 deg bit's control lines swapped in its wrapper fail both the chain's rms phase error at the two ends of the logic supply and the project's row on the model's, the latch taking the code on the falling edge of load fails the logic testbench, load tied to ground at the top level leaves the short steering run (`bench/steer_short.sp`, codes 28 to 31 and back to 0 through the latch) at 0 steps, and a missing Via1 in the layout script fails LVS in `signoff/vga.toml`. One more is a listed miss in `signoff/pending`: the 45 deg bit's shunt capacitor side slipped by a decimal point (0.551 for 5.51 um), in its schematic and its layout script, cannot be drawn, because the kit's cap_cmim cell draws no side under 2 um, so the fault's `make layout` stops at bit45's LVS and signoff counts no catch. On the schematic at tt the slip moves the bit's step by 14.4 deg.

The crossings beyond the corners are in `doc/crossings.rst`, made by `make crossings` with every drawn leaf extracted: slow and cold on the high supplies, fast and hot on the low supplies, passives against transistors, the chain at every corner with the logic supply at each end, and the steering transient at ss_cold (vdd 1.75 V) and ff_hot (vdd 1.55 V) with the logic supply at each end. They were made on the drawn shifter before the floorplan, and `make crossings` was not rerun in full for this release (`signoff/pending`, `crossings_floorplan`). On this release the gain at the maximum setting misses -8 dB in its worst code at the ss_hot crossing with bcs resistors and capacitors: code 00100 reads -8.02 dB and code 00101 -7.95 dB at vctrl 1.2 V, where the ss_hot corner itself reads -6.86 dB (the chain bench of the case `slow_passives_fast`, run alone through `passive_case` in `bench/crossings.py` at 7ce32c3, every drawn leaf extracted). The other chain rows hold in that run: rms phase error 3.22 deg, rms gain error 0.28 dB, input return loss 15.8 dB and output return loss 11.9 dB. On the release before, every case ran and met every row that reads it. Its chain's rms phase error reached 3.71 deg at its worst crossing (the same ss_hot crossing with bcs passives), where the gain at the maximum setting fell to -7.97 dB against -8 dB, every steering case read 32 steps, and the chain's phase variation reached 3.70 deg at its worst crossing (slow and cold on the high supplies). The interconnect cases that this release adds were run alone at the four other corners (`signoff sim signoff/rx_chain.toml chain_feed`, every drawn leaf extracted): the worse of the two impedance cases reads 3.92 deg at ss_cold, 1.31 deg at ss_hot, 1.71 deg at ff_cold and 3.06 deg at ff_hot, so it exceeds the tt row's 3 deg at ss_cold and ff_hot.

The bits cascaded without their feed lines miss the chain's rms phase error at tt by 1.47 deg (2.85 against 1.38 deg, from `make model-cases` on this release), and with them by 1e-4 deg, so `tests/test_model.py` shows that the model needs the lines (design review R7). With the 5 fF loads of the release before, the bare cascade landed only 0.72 deg away, and that test was a listed miss.

The steering transient agreed with the AC phases within 0.37 deg at tt in the run that chose its time step, on the schematic before the cores were drawn and the latch was placed (`doc/steering.rst`). Lg was re-centred from 50 to 35 pH in the chain against the cap corner, and then to 20 pH with the emitter bus in series (`doc/failures.rst`), after Cx and the tuning current span had been chosen in the sweep of the VGA alone (`doc/r1_sweep.rst`, which still records the 50 pH choice of that sweep). Each design failure met so far is in `doc/failures.rst`, and `doc/design_review.rst` tracks the review findings.

## Tools

The project needs the sign-off command `signoff`, installed on this machine. It runs the benches at every corner and holds each figure to the specification's limits in `signoff/rx_chain.limits.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

ngspice 45 with the kit's OSDI models, Magic 8.3 with the kit's tech files, Icarus Verilog, Yosys, the OpenROAD flow under `$FLOW_HOME` with OpenSTA and KLayout, and Python 3 with numpy, scipy, scikit-rf, pytest and klayout are also needed. `.ci/run` installs the Python packages. matplotlib is needed only by `make datasheet`, outside CI.

## Commands

```
python3 -m pip install numpy scipy scikit-rf pytest klayout   # set up
make test       # pytest, the layout, the latch netlist, then signoff run on signoff/vga.toml, signoff/shifter.toml and signoff/rx_chain.toml
make latch      # synthesises the state latch into build/logic/state_latch.sp with Yosys
make steer      # the 32-code steering transient at tt through the latch, printing each code's lag, gain and gates against the rail
make layout     # draws the cores and the phase shifter's leaves into build/layout with Magic, extracts the leaves, draws the shifter's floorplan and prints and checks its feed lines against netlist/bit_feeds.sp
make picture    # doc/layout.png: the shifter's floorplan above the drawn cells
bash .ci/run    # what CI runs, installing the Python packages first
make datasheet  # the results table and curves of doc/datasheet.rst from the last signoff runs and make crossings (needs matplotlib)
make model-cases  # the Touchstone cases of tests/test_model.py, from the model bench at tt
make r1         # the Lg, Cx and tuning span sweep, rewriting doc/r1_sweep.rst (outside CI)
make band       # the tuning current span sweep behind the dc rows' tuning bounds (outside CI)
make crossings  # each block's shortest bench at the crossings, the logic supply cases and steering, rewriting doc/crossings.rst (outside CI)
```

`make steer` prints the figures on the terminal and each slot's lag and gain in `build/signoff/rx_chain.sim.steer/spec/steer/tt/post.log`. A steering run takes about 4 to 5 minutes a corner on four threads, as four segments of the ramp, because the latch's flip-flops, the drivers, the bandgap and the regulator are simulated on transistors at a 0.5 ps step (doc/steering.rst). The `bits` and `vga` benches characterise the bits and the VGA alone. No locked row reads them, so `signoff run` leaves them out, and they are run with `signoff sim signoff/rx_chain.toml bits --corner tt` (or `vga`). The `model` bench leaves the blocks' Touchstone files in its run folder, for a system model to cascade with `dahlia.model`.

## Layout of the repository

| folder | contents |
|---|---|
| `netlist/` | one block a file, hand-written SPICE, and the top level `dahlia_steer.sp` |
| `rtl/`, `tb/`, `synth/`, `flow/` | the state latch, its Icarus testbenches, its synthesis to a SPICE netlist, and its OpenROAD flow script |
| `layout/` | the Magic scripts that draw the amplifier cores (`vga_cores.tcl`) and the phase shifter's leaves (`shifter.tcl`), the phase shifter's floorplan (`floorplan.py`, a top cell that signoff does not list) and its feed-line table and check (`feed_lines.py`), the check of the kit's wide-line space rules (`wide_space.py`), and the scripts that finish the GDS and the picture |
| `bench/` | ngspice decks, one a bench |
| `dahlia/` | measurement code that turns the benches' Touchstone and waveform files into figures, the behavioural model and the datasheet's generator |
| `tests/` | pytest tests, with the inputs that the project writes in `tests/cases/` |
| `signoff/` | the configurations (`rx_chain.toml` for the chain, `vga.toml` for the drawn amplifier cores, `shifter.toml` for the drawn phase shifter), the locked limits and the pending list |
| `doc/` | design notes |
