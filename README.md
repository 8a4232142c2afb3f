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

The amplifier's three cores and their bias are drawn (`layout/vga_cores.tcl`), and every chain row runs on their extracted netlists, with the phase shifter, the coils and the level above them still schematic. The state latch is synthesised from `rtl/state_latch.sv` onto the kit's transistor-level standard cells for the steering transient. The figures below were made at commit a3fad5f by `signoff run signoff/rx_chain.toml --only spec`, which runs every bench at the five corners (ss_cold, ss_hot, tt, ff_cold, ff_hot) and the ten mismatch samples, and by `signoff run signoff/vga.toml`. The same design's whole `signoff run signoff/rx_chain.toml` before it caught all five of its faults. Every locked row is met at every corner.

| figure | bench | specification | tt | worst corner |
|---|---|---|---|---|
| steering through the latch, steps in order of 32 | steer | 32 | 32 | 32 at every corner |
| rms phase error, 32 codes, vctrl 0.6 V | chain | at most 8 deg | 1.00 deg | 2.10 deg at ss_hot |
| rms phase error, 10 mismatch samples at tt | chain | at most 8 deg | 1.41 deg (worst sample) | |
| rms gain error, 32 codes, vctrl 0.6 V | chain | at most 2 dB | 0.53 dB | 0.75 dB at ss_cold |
| gain at vctrl 1.2 V, worst code | chain | at least -8 dB | 3.20 dB | -4.96 dB at ss_hot |
| input return loss, 57 to 64 GHz, all codes | chain | at most -7 dB | -15.37 dB | -12.12 dB at ss_hot |
| output return loss, 57 to 64 GHz, all codes | chain | at most -7 dB | -12.64 dB | -9.39 dB at ff_cold |
| VGA tuning range, code 0, vctrl 0 to 1.2 V | vga_sweep | at least 6 dB | 15.28 dB | 12.84 dB at ss_cold |
| chain phase variation over that span | vga_sweep | at most 5 deg | 1.00 deg | 2.69 deg at ff_hot |
| supply power at vctrl 1.2 V | power | at most 26 mW | 24.43 mW | (tt only) |
| Rollett K, 1 to 100 GHz, all codes, vctrl 0, 0.6, 1.2 V | stability | at least 1 | 496 | 223 at ff_cold |
| Rollett delta, same sweep | stability | at most 1 | 0.972 | 0.973 at ff_cold |
| noise figure at vctrl 1.2 V, worst code (estimated from `.noise`, stretch) | noise | at most 28 dB | 16.67 dB | (tt only) |
| model against the transistor chain, rms phase at 60 GHz (model) | model | at most 1 deg | 4e-6 deg | (tt only) |
| model rms phase error across 57 to 64 GHz (model, stretch) | model | at most 10 deg | 6.09 deg | 6.40 deg at ss_cold |
| model rms phase error at 60 GHz (model, the project's row) | model | at most 9 deg | 1.00 deg | (tt only) |
| latch testbench failures, unknowns after reset (Icarus) | logic | 0, 0 | 0, 0 | (run once) |
| latch routing and DRC violations (OpenROAD flow) | flow | 0 | 0 | (run once) |
| latch worst slack with a 5% derate, slow and fast Liberty | flow | at least 0 | 0.23 ns slow, 0.39 ns fast | (run once) |

`signoff run signoff/vga.toml` checks the drawn cores alone and ends SIGNOFF PASS: zero DRC errors and an LVS match for all four, and, with the cores extracted, a tuning range of the VGA alone between 50 ohm ports of 12.93 dB at ss_cold, its worst corner, against 6 dB (15.38 dB at tt). The cores take 1149 (vga_input), 2363 (vga_tune), 1357 (vga_output) and 4988 um2 (vga_bias).

![The drawn cores: vga_input, vga_tune, vga_output and vga_bias](doc/layout.png)

The project's own rows hold the VGA's operating point and its cascode (design review R2, R9, R10, R15). These figures are from the same run, with the cores extracted:

| figure | bench | limit | tt | over the corners |
|---|---|---|---|---|
| largest VCE, vctrl 0 and 1.2 V | dc | at most 1.5 V | 1.19 V | 1.31 V at ff_cold |
| smallest base current | dc | at least 5 nA | 61 nA | 16 nA at ff_cold |
| VCE of the cascode's common-emitter units | dc | at least 0.4 V | 0.64 V | 0.49 V at ss_cold |
| input stage current | dc | 2.76 to 3.37 mA | 3.06 mA | 2.91 to 3.24 mA |
| output stage current | dc | 4.54 to 5.55 mA | 5.04 mA | 4.79 to 5.34 mA |
| bias current at vctrl 0 | dc | 1.80 to 2.20 mA | 2.02 mA | 1.97 to 2.07 mA |
| tuning current at vctrl 0 | dc | 0.2 to 0.6 mA | 0.40 mA | 0.38 to 0.42 mA |
| tuning current at vctrl 1.2 V | dc | 2 to 8 mA | 4.02 mA | 2.71 to 6.12 mA |
| decay of a kick on the cascode base, vctrl 1.2 V | kick | at most 0.01 | | 3.5e-4 at ff_cold (ff_cold only) |

Six planted faults are caught by `signoff run`: Lg left out of `vga.sp` fails the phase variation with the cores extracted, a unit slip in the 45 deg bit's shunt capacitor fails both the chain's rms phase error and the project's row on the model's, the latch taking the code on the falling edge of load fails the logic testbench, load tied to ground at the top level leaves the steering transient at 0 steps, and a missing Via1 in the layout script fails LVS in `signoff/vga.toml`. The crossings beyond the corners (slow and cold on the high supply, fast and hot on the low supply, passives against transistors) are in `doc/crossings.rst`, made by `make crossings` with the cores extracted. Every row held there. The chain's phase variation reaches 3.25 deg at its worst crossing (ss_hot transistors with bcs passives), which missed at 6.22 deg in the previous `make crossings`, before Lg was re-centred.

One test is a listed miss: the bits cascaded without their wire loads should miss the chain's rms phase error by more than 1 deg (design review R7), but land 0.72 deg from it at tt (model against the chain with the cores extracted, from `make model-cases`), because the loads shift every code's phase nearly alike. It stays in `tests/test_model.py` as an expected failure and in `signoff/pending`.

The steering transient agreed with the AC phases within 0.37 deg at tt in the run that chose its time step, on the schematic before the cores were drawn and the latch was placed (`doc/steering.rst`). Lg was re-centred from 50 to 35 pH in the chain against the cap corner (`doc/failures.rst`), after Cx and the tuning current span had been chosen in the sweep of the VGA alone (`doc/r1_sweep.rst`, which still records the 50 pH choice of that sweep). Each design failure met so far is in `doc/failures.rst`, and `doc/design_review.rst` tracks the review findings.

## Tools

The project needs the sign-off command `signoff`, installed on this machine. It runs the benches at every corner and holds each figure to the specification's limits in `signoff/rx_chain.limits.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

ngspice 45 with the kit's OSDI models, Magic 8.3 with the kit's tech files, Icarus Verilog, Yosys, the OpenROAD flow under `$FLOW_HOME` with OpenSTA and KLayout, and Python 3 with numpy, scipy, scikit-rf, pytest and klayout are also needed. `.ci/run` installs the Python packages. matplotlib is needed only by `make datasheet`, outside CI.

## Commands

```
python3 -m pip install numpy scipy scikit-rf pytest klayout   # set up
make test       # pytest, the layout, the latch netlist, then signoff run on signoff/vga.toml and signoff/rx_chain.toml
make latch      # synthesises the state latch into build/logic/state_latch.sp with Yosys
make steer      # the 32-code steering transient at tt through the latch, printing each code's lag and gain
make layout     # draws the cores into build/layout with Magic
make picture    # doc/layout.png from the drawn cores
bash .ci/run    # what CI runs, installing the Python packages first
make datasheet  # the results table and curves of doc/datasheet.rst from the last signoff runs (needs matplotlib)
make model-cases  # the Touchstone cases of tests/test_model.py, from the model bench at tt
make r1         # the Lg, Cx and tuning span sweep, rewriting doc/r1_sweep.rst (outside CI)
make band       # the tuning current span sweep behind the dc rows' tuning bounds (outside CI)
make crossings  # each block's shortest bench at the crossings, rewriting doc/crossings.rst (outside CI)
```

`make steer` prints the figures on the terminal and each slot's lag and gain in `build/signoff/rx_chain.sim.steer/spec/steer/tt/post.log`. A steering run takes 9 to 11 minutes a corner, because the latch's flip-flops are simulated on transistors. The `bits` and `vga` benches characterise the bits and the VGA alone. No locked row reads them, so `signoff run` leaves them out, and they are run with `signoff sim signoff/rx_chain.toml bits --corner tt` (or `vga`). The `model` bench leaves the blocks' Touchstone files in its run folder, for a system model to cascade with `dahlia.model`.

## Layout of the repository

| folder | contents |
|---|---|
| `netlist/` | one block a file, hand-written SPICE, and the top level `dahlia_steer.sp` |
| `rtl/`, `tb/`, `synth/`, `flow/` | the state latch, its Icarus testbenches, its synthesis to a SPICE netlist, and its OpenROAD flow script |
| `layout/` | the Magic script that draws the amplifier cores, and the scripts that finish their GDS and picture |
| `bench/` | ngspice decks, one a bench |
| `dahlia/` | measurement code that turns the benches' Touchstone and waveform files into figures, the behavioural model and the datasheet's generator |
| `tests/` | pytest tests, with the inputs that the project writes in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes |
