dc: VGA operating points at vctrl 0 and 1.2 V
.include $ROOT/netlist/vga.sp

.param vctrl_v = 0

* PORTS AND SUPPLIES
Rin in 0 50
Rout out 0 50
Vdd vdd 0 {vdd}
Vctrl ctrl_src 0 {vctrl_v}
Rctrl ctrl_src vctrl 1k
Iref 0 iref 100u

Xvga in out vctrl iref vdd 0 vga

.options method=gear reltol=1e-4

.control
setplot const
let vce_high = 0
let vce_ce_low = 10
let ib_low = 1
let points = 0

foreach v 0 1.2
  alterparam vctrl_v = $v
  reset
  op

  * VCE OF EVERY GROUP
  * Units of a group share collector, base and emitter, so one VCE covers the group.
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
  let const.vce_high = max(const.vce_high, vecmax(vce))
  let const.vce_ce_low = min(const.vce_ce_low, vce[1])

  * BASE CURRENTS
  * The extracted cores renumber their devices, so each base current is read as the
  * drop over its base resistor (6 kohm a unit, 1 kohm for the common-base bases)
  * at the nominal value. Its sign is exact, its size within the rppd corner.
  * The mirror's own bases (Xq0, Xq1, Xqcas) sit on iref with no resistor.
  let ib = vector(7)
  let ib[0] = (v(xvga.bias_in) - v(xvga.in_base))/6k
  let ib[1] = (v(xvga.bias_tune) - v(xvga.tune_base))/6k
  let ib[2] = (v(xvga.vcas) - v(xvga.xtune.cbase))/1k/8
  let ib[3] = (v(xvga.bias_out) - v(xvga.out_base))/6k
  let ib[4] = (v(xvga.bias_in) - v(xvga.xbias.bin))/6k
  let ib[5] = (v(xvga.bias_out) - v(xvga.xbias.bout))/6k
  let ib[6] = (v(xvga.bias_tune) - v(xvga.xbias.btune))/6k
  let const.ib_low = min(const.ib_low, vecmin(ib))

  * STAGE AND BIAS CURRENTS
  * Each stage's current reaches its collectors through its load coil, which the
  * cores leave outside, and the coil's resistor counts it from the collector end.
  * The bias current is what vdd supplies beyond the three.
  let input_ma = -1000*@r.xvga.xl1.rdc[i]
  let tune_ma = -1000*@r.xvga.xl2.rdc[i]
  let output_ma = -1000*@r.xvga.xl3.rdc[i]
  let bias_ma = -1000*vdd#branch - input_ma - tune_ma - output_ma
  echo "input_ma = $&input_ma"
  echo "output_ma = $&output_ma"
  if $v = 0
    echo "tune_low_ma = $&tune_ma"
    echo "bias_ma = $&bias_ma"
  else
    * The V-to-I and the tuning reference follow vctrl, so this one is printed and not held to 10%.
    echo "tune_high_ma = $&tune_ma"
    echo "bias_high_ma = $&bias_ma"
  end
  let const.points = const.points + 1
  destroy all
end

let ib_ua = 1e6*const.ib_low
echo "points_run = $&const.points"
echo "vce_max_v = $&const.vce_high"
echo "vce_ce_min_v = $&const.vce_ce_low"
echo "ib_min_ua = $&ib_ua"
.endc
.end
