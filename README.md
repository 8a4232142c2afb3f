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

All figures come from the schematic with the kit's models, at 60 GHz unless the row says otherwise. They were made by `signoff run signoff/rx_chain.toml`, which runs every bench at the five corners (ss_cold, ss_hot, tt, ff_cold, ff_hot) and ended SIGNOFF OPEN, with only the unbuilt model and logic rows open. The same figures come out of `signoff sim signoff/rx_chain.toml BENCH --corner CORNER` for one bench at one corner. Every locked transistor row is met at every corner.

| figure | bench | specification | tt | worst corner |
|---|---|---|---|---|
| steering, steps in order of 32 | steer | 32 | 32 | 32 at every corner |
| rms phase error, 32 codes, vctrl 0.6 V | chain | at most 8 deg | 0.78 deg | 2.62 deg at ss_hot |
| rms phase error, 10 mismatch samples at tt | chain | at most 8 deg | 1.25 deg (worst sample) | |
| rms gain error, 32 codes, vctrl 0.6 V | chain | at most 2 dB | 0.51 dB | 0.73 dB at ss_cold |
| gain at vctrl 1.2 V, worst code | chain | at least -8 dB | 2.94 dB | -5.13 dB at ss_hot |
| input return loss, 57 to 64 GHz, all codes | chain | at most -7 dB | -15.21 dB | -12.06 dB at ss_hot |
| output return loss, 57 to 64 GHz, all codes | chain | at most -7 dB | -12.49 dB | -9.40 dB at ff_cold |
| VGA tuning range, code 0, vctrl 0 to 1.2 V | vga_sweep | at least 6 dB | 13.21 dB | 11.14 dB at ss_cold |
| chain phase variation over that span | vga_sweep | at most 5 deg | 1.09 deg | 3.63 deg at ff_hot |
| supply power at vctrl 1.2 V | power | at most 26 mW | 24.37 mW | (tt only) |
| Rollett K, 1 to 100 GHz, all codes, vctrl 0, 0.6, 1.2 V | stability | at least 1 | 395 | 163 at ff_cold |
| Rollett delta, same sweep | stability | at most 1 | 0.972 | 0.973 at ff_cold |
| noise figure at vctrl 1.2 V, worst code (estimated from `.noise`, stretch) | noise | at most 28 dB | 16.93 dB | (tt only) |
| model agreement, model rms phase across the band | model | at most 1 deg, 10 deg | not built | |
| state latch testbench, reset, flow | logic, flow | 0 failures, no negative slack | not built | |

The project's own rows hold the VGA's operating point and its cascode (design review R2, R9, R10, R15):

| figure | bench | limit | tt | worst corner |
|---|---|---|---|---|
| largest VCE, vctrl 0 and 1.2 V | dc | at most 1.5 V | 1.19 V | 1.31 V at ff_cold |
| smallest base current | dc | at least 5 nA | 62 nA | 18 nA at ff_cold |
| VCE of the cascode's common-emitter units | dc | at least 0.4 V | 0.64 V | 0.49 V at ss_cold |
| input stage current | dc | 2.76 to 3.37 mA | 3.07 mA | 2.92 to 3.25 mA |
| output stage current | dc | 4.54 to 5.55 mA | 5.05 mA | 4.80 to 5.35 mA |
| bias current at vctrl 0 | dc | 1.80 to 2.20 mA | 2.00 mA | 1.95 to 2.05 mA |
| tuning current at vctrl 0 | dc | 0.2 to 0.6 mA | 0.40 mA | 0.38 to 0.42 mA |
| tuning current at vctrl 1.2 V | dc | 2 to 8 mA | 3.99 mA | 2.70 to 6.06 mA |
| decay of a kick on the cascode base, vctrl 1.2 V | kick | at most 0.01 | | 2.7e-4 at ff_cold (ff_cold only) |

Two planted faults are caught by the same run: Lg left out of `vga.sp` fails the phase variation, and a unit slip in the 45 deg bit's shunt capacitor fails the rms phase error. The crossings beyond the corners (slow and cold on the high supply, fast and hot on the low supply, passives against transistors) are in `doc/crossings.rst`, where every row holds.

The steering transient agrees with the AC phases within 0.37 deg at tt (`doc/steering.rst`). The tuning stage's Lg, Cx and current span come from the sweep in `doc/r1_sweep.rst`. Each design failure met so far is in `doc/failures.rst`, and `doc/design_review.rst` tracks the review findings.

## Tools

The project needs the sign-off command `signoff`, installed on this machine. It runs the benches at every corner and holds each figure to the specification's limits in `signoff/rx_chain.limits.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

ngspice 45 with the kit's OSDI models, and Python 3 with numpy, scipy, scikit-rf and pytest are also needed. `.ci/run` installs the Python packages.

## Commands

```
python3 -m pip install numpy scipy scikit-rf pytest   # set up
make steer      # the 32-code steering transient at tt, printing each code's lag and gain
make test       # pytest, then signoff run signoff/rx_chain.toml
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
| `bench/` | ngspice decks, one a bench |
| `dahlia/` | measurement code that turns the benches' Touchstone and waveform files into figures |
| `tests/` | pytest tests, with the inputs that the project writes in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes |
