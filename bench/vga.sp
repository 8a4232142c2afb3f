vga: the amplifier alone between 50 ohm ports, vctrl 0 to 1.2 V
.include $ROOT/netlist/vga.sp

.param vctrl_v = 1.2

* PORTS AND SUPPLIES
Vp1 in_port 0 dc 0 ac 1 portnum 1 z0 50
Vp2 out_port 0 dc 0 ac 0 portnum 2 z0 50
.csparam Rbase=50
Vdd vdd 0 {vdd}
Vctrl ctrl_src 0 {vctrl_v}
Rctrl ctrl_src vctrl 1k
Iref vdd iref 100u

Xvga in_port out_port vctrl iref vdd 0 vga

.options method=gear reltol=1e-4

.control
* GAIN, PHASE AND MATCH OVER THE CONTROL SPAN
setplot const
let gain_low = 1000
let gain_high = -1000
let phase_low = 1000
let phase_high = -1000
let phase_last = 0
let s11_worst = -1000
let s22_worst = -1000
let gain_top = 0
let steps = 0
foreach v 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2
  alterparam vctrl_v = $v
  reset
  sp lin 8 57g 64g
  let gain = db(S_2_1[3])
  let phase = 180/pi*cph(S_2_1)[3]
  if const.steps > 0
    while phase - const.phase_last > 180
      let phase = phase - 360
    end
    while phase - const.phase_last < -180
      let phase = phase + 360
    end
  end
  let const.phase_last = phase
  let const.gain_top = gain
  let const.gain_low = min(const.gain_low, gain)
  let const.gain_high = max(const.gain_high, gain)
  let const.phase_low = min(const.phase_low, phase)
  let const.phase_high = max(const.phase_high, phase)
  let const.s11_worst = max(const.s11_worst, vecmax(db(S_1_1)))
  let const.s22_worst = max(const.s22_worst, vecmax(db(S_2_2)))
  let const.steps = const.steps + 1
  echo "vctrl $v V: S21 $&gain dB at $&phase deg"
  destroy all
end
let range = const.gain_high - const.gain_low
let spread = const.phase_high - const.phase_low
echo "steps_run = $&const.steps"
echo "gain_max_db = $&const.gain_top"
echo "range_db = $&range"
echo "phase_var_deg = $&spread"
echo "s11_worst_db = $&const.s11_worst"
echo "s22_worst_db = $&const.s22_worst"

* STABILITY, ROLLETT K AND DELTA
let k_low = 1000
let delta_high = 0
foreach v 0 0.6 1.2
  alterparam vctrl_v = $v
  reset
  sp dec 200 1g 100g
  let delta = S_1_1*S_2_2 - S_1_2*S_2_1
  let rollett = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(delta)^2)/(2*mag(S_1_2*S_2_1))
  let const.k_low = min(const.k_low, vecmin(rollett))
  let const.delta_high = max(const.delta_high, vecmax(mag(delta)))
  destroy all
end
echo "k_min = $&const.k_low"
echo "delta_max = $&const.delta_high"

* OPERATING POINTS, VCE AND BASE CURRENT OF EVERY HBT GROUP
* Units in parallel share all three nodes, so one VCE stands for its group.
let vce_high = 0
let ib_low = 1
foreach v 0 1.2
  alterparam vctrl_v = $v
  reset
  op
  let vce = vector(10)
  let vce[0] = v(xvga.in_coll) - v(xvga.in_emit)
  let vce[1] = v(xvga.xtune.mid) - v(xvga.tune_emit)
  let vce[2] = v(xvga.tune_coll) - v(xvga.xtune.mid)
  let vce[3] = v(xvga.out_coll) - v(xvga.out_emit)
  let vce[4] = v(iref)
  let vce[5] = v(xvga.xbias.pgate)
  let vce[6] = v(xvga.bias_in)
  let vce[7] = v(xvga.bias_out)
  let vce[8] = v(xvga.bias_tune)
  let vce[9] = v(xvga.xbias.sink)
  * Devices are renumbered in the extracted cores, so base currents are read as
  * the drop over each base resistor at its nominal value, and stage currents
  * through the load coils (as in the dc bench).
  let ib = vector(7)
  let ib[0] = (v(xvga.bias_in) - v(xvga.in_base))/6k
  let ib[1] = (v(xvga.bias_tune) - v(xvga.tune_base))/6k
  let ib[2] = (v(xvga.vcas) - v(xvga.xtune.cbase))/1k/8
  let ib[3] = (v(xvga.bias_out) - v(xvga.out_base))/6k
  let ib[4] = (v(xvga.bias_in) - v(xvga.xbias.bin))/6k
  let ib[5] = (v(xvga.bias_out) - v(xvga.xbias.bout))/6k
  let ib[6] = (v(xvga.bias_tune) - v(xvga.xbias.btune))/6k
  print vce ib
  let const.vce_high = max(const.vce_high, vecmax(vce))
  let const.ib_low = min(const.ib_low, vecmin(ib))
  let input_ma = -1000*@r.xvga.xl1.rdc[i]
  let tune_ma = -1000*@r.xvga.xl2.rdc[i]
  let output_ma = -1000*@r.xvga.xl3.rdc[i]
  let bias_ma = -1000*vdd#branch - input_ma - tune_ma - output_ma
  echo "vctrl $v V: stages $&input_ma, $&tune_ma, $&output_ma mA, bias $&bias_ma mA"
  if $v = 1.2
    let supply = -vdd#branch
    let power = 1000*supply*v(vdd)
    let supply_ma = 1000*supply
    echo "supply_ma = $&supply_ma"
    echo "supply_mw = $&power"
  end
  destroy all
end
let ib_ua = 1e6*const.ib_low
echo "vce_max_v = $&const.vce_high"
echo "ib_min_ua = $&ib_ua"
.endc
.end
