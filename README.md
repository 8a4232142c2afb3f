# dahlia-steer

dahlia-steer is the 60 GHz receive-path phase and gain control of one phased-array element on IHP SG13G2. A passive 5-bit switch-type phase shifter (T-type bits in the order 180, 22.5, 45, 11.25 and 90 deg, sg13_lv NMOS switches) is followed by a three-stage npn13G2 variable gain amplifier whose tuning stage is a phase-compensated cascode (Cx at the common-base device's base, degeneration coil Lg).

```
 rf_in --> bit180 --> bit22p5 --> bit45 --> bit11p25 --> bit90 --> vga_input --> vga_tune --> vga_output --> rf_out
 50 ohm                                                               |  (Cx, Lg)  |                  50 ohm
                                                       iref --> vga_bias <-- vctrl
```

## Status

Only the lumped coil model (`netlist/coil.sp`) and the sign-off configuration exist so far. The bits, the amplifier, the top level and every bench are still to be built, so no figure of the specification has been simulated yet. Each open row and part is listed in `signoff/pending`, which CI prints.

## Results

No results yet. No bench of the chain has been run.

## Tools

The project needs the sign-off command `signoff`, installed on this machine. It runs the benches at every corner and holds each figure to the specification's limits in `signoff/rx_chain.limits.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

ngspice 45 with the kit's OSDI models, Python 3 with numpy and pytest are also needed.

## Commands

```
make test       # pytest, then signoff run signoff/rx_chain.toml
bash .ci/run    # what CI runs, installing the Python packages first
```
