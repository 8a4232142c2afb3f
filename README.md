# dahlia-steer

dahlia-steer is the 60 GHz receive-path phase and gain control of one phased-array element on IHP SG13G2. A passive 5-bit switch-type phase shifter (T-type bits in the order 180, 22.5, 45, 11.25 and 90 deg, sg13_lv NMOS switches) is followed by a three-stage npn13G2 variable gain amplifier whose tuning stage is a phase-compensated cascode (Cx at the common-base device's base, degeneration coil Lg).

```
              code[4:0] (0/1.2 V)
                      |
                switch_driver x5 (ctl, ctl_n)
                      |
 rf_in --> bit180 --> bit22p5 --> bit45 --> bit11p25 --> bit90 --> vga_input --> vga_tune --> vga_output --> rf_out
 50 ohm                                                               |  (Cx, Lg)  |                  50 ohm
                                                       iref --> vga_bias <-- vctrl
```

Code k asks for a phase lag of k x 11.25 deg (code[0] is the 11.25 deg bit, code[4] the 180 deg bit). vctrl sets the gain from 0 to 1.2 V, highest at 1.2 V. The state latch is not built yet, so the code pins drive the switch drivers directly.

## Results

The amplifier's three cores and their bias are drawn (`layout/vga_cores.tcl`), and every chain row runs on their extracted netlists, with the phase shifter, the coils and the level above them still schematic. The figures below were made by `.ci/run` on a clean clone, whose `signoff run signoff/rx_chain.toml` runs every bench at the five corners (ss_cold, ss_hot, tt, ff_cold, ff_hot) and ended SIGNOFF OPEN, with only the unbuilt model and logic rows open. The last column is the same run before the cores were drawn, with the schematic cores and the output L-match as first tuned (doc/failures.rst has the retune). Every locked transistor row is met at every corner.

| figure | bench | specification | tt, extracted | worst corner, extracted | worst corner, schematic cores |
|---|---|---|---|---|---|
| steering, steps in order of 32 | steer | 32 | 32 | 32 at every corner | 32 at every corner |
| rms phase error, 32 codes, vctrl 0.6 V | chain | at most 8 deg | 1.16 deg | 1.95 deg at ss_hot | 2.62 deg at ss_hot |
| rms phase error, 10 mismatch samples at tt | chain | at most 8 deg | 1.63 deg (worst sample) | | 1.25 deg |
| rms gain error, 32 codes, vctrl 0.6 V | chain | at most 2 dB | 0.50 dB | 0.72 dB at ss_cold | 0.73 dB at ss_cold |
| gain at vctrl 1.2 V, worst code | chain | at least -8 dB | 2.56 dB | -5.28 dB at ss_hot | -5.13 dB at ss_hot |
| input return loss, 57 to 64 GHz, all codes | chain | at most -7 dB | -15.46 dB | -12.12 dB at ss_hot | -12.06 dB at ss_hot |
| output return loss, 57 to 64 GHz, all codes | chain | at most -7 dB | -12.64 dB | -9.38 dB at ff_cold | -9.40 dB at ff_cold |
| VGA tuning range, code 0, vctrl 0 to 1.2 V | vga_sweep | at least 6 dB | 14.43 dB | 12.17 dB at ss_cold | 11.14 dB at ss_cold |
| chain phase variation over that span | vga_sweep | at most 5 deg | 1.90 deg | 4.25 deg at ff_hot | 3.63 deg at ff_hot |
| supply power at vctrl 1.2 V | power | at most 26 mW | 24.37 mW | (tt only) | 24.37 mW |
| Rollett K, 1 to 100 GHz, all codes, vctrl 0, 0.6, 1.2 V | stability | at least 1 | 428 | 200 at ff_cold | 163 at ff_cold |
| Rollett delta, same sweep | stability | at most 1 | 0.972 | 0.973 at ff_cold | 0.973 at ff_cold |
| noise figure at vctrl 1.2 V, worst code (estimated from `.noise`, stretch) | noise | at most 28 dB | 16.87 dB | (tt only) | 16.93 dB |
| model agreement, model rms phase across the band | model | at most 1 deg, 10 deg | not built | | |
| state latch testbench, reset, flow | logic, flow | 0 failures, no negative slack | not built | | |

`signoff run signoff/vga.toml` checks the drawn cores alone and ends SIGNOFF PASS: zero DRC errors and an LVS match for all four, and a tuning range of the VGA alone between 50 ohm ports of 12.25 dB at ss_cold, its worst corner, against 6 dB (14.53 dB at tt). The cores take 1149 (vga_input), 2363 (vga_tune), 1357 (vga_output) and 4988 um2 (vga_bias).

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
| tuning current at vctrl 1.2 V | dc | 2 to 8 mA | 3.99 mA | 2.70 to 6.06 mA |
| decay of a kick on the cascode base, vctrl 1.2 V | kick | at most 0.01 | | 3.4e-4 at ff_cold (ff_cold only) |

Three planted faults are caught by the same runs: Lg left out of `vga.sp` fails the phase variation with the cores extracted, a unit slip in the 45 deg bit's shunt capacitor fails the rms phase error, and a missing Via1 in the layout script fails LVS in `signoff/vga.toml`. The crossings beyond the corners (slow and cold on the high supply, fast and hot on the low supply, passives against transistors) are in `doc/crossings.rst`, made by `make crossings` with the cores extracted. Every row held there but one: with ss_hot transistors and bcs passives the chain's phase variation is 6.22 deg against 5 deg, a case listed in `signoff/pending` and not mended yet.

The steering transient agrees with the AC phases within 0.37 deg at tt (`doc/steering.rst`). The tuning stage's Lg, Cx and current span come from the sweep in `doc/r1_sweep.rst`. Each design failure met so far is in `doc/failures.rst`, and `doc/design_review.rst` tracks the review findings.

## Tools

The project needs the sign-off command `signoff`, installed on this machine. It runs the benches at every corner and holds each figure to the specification's limits in `signoff/rx_chain.limits.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

ngspice 45 with the kit's OSDI models, Magic 8.3 with the kit's tech files, and Python 3 with numpy, scipy, scikit-rf, pytest and klayout are also needed. `.ci/run` installs the Python packages.

## Commands

```
python3 -m pip install numpy scipy scikit-rf pytest   # set up
make steer      # the 32-code steering transient at tt, printing each code's lag and gain
make test       # pytest, the layout, then signoff run on signoff/vga.toml and signoff/rx_chain.toml
make layout     # draws the cores into build/layout with Magic
make picture    # doc/layout.png from the drawn cores
bash .ci/run    # what CI runs, installing the Python packages first
make r1         # the Lg, Cx and tuning span sweep, rewriting doc/r1_sweep.rst (outside CI)
make band       # the tuning current span sweep behind the dc rows' tuning bounds (outside CI)
make crossings  # each block's shortest bench at the crossings, rewriting doc/crossings.rst (outside CI)
```

`make steer` prints the figures on the terminal and each slot's lag and gain in `build/signoff/rx_chain.sim.steer/spec/steer/tt/post.log`. The `bits` and `vga` benches characterise the bits and the VGA alone. No locked row reads them, so `signoff run` leaves them out, and they are run with `signoff sim signoff/rx_chain.toml bits --corner tt` (or `vga`).

## Layout of the repository

| folder | contents |
|---|---|
| `netlist/` | one block a file, hand-written SPICE |
| `layout/` | the Magic script that draws the amplifier cores, and the scripts that finish their GDS and picture |
| `bench/` | ngspice decks, one a bench |
| `dahlia/` | measurement code that turns the benches' Touchstone and waveform files into figures |
| `tests/` | pytest tests, with the inputs that the project writes in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes |
