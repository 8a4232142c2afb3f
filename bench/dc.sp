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

  * BASE AND COLLECTOR CURRENT OF EVERY UNIT
  let input = 0
  foreach k 1 2 3 4
    let input = input + @q.xvga.xin.xq{$k}.qnpn13g2[ic]
    let const.ib_low = min(const.ib_low, @q.xvga.xin.xq{$k}.qnpn13g2[ib])
  end
  let tune = 0
  foreach k 1 2 3 4 5 6 7 8
    let tune = tune + @q.xvga.xtune.xcb{$k}.qnpn13g2[ic]
    let const.ib_low = min(const.ib_low, @q.xvga.xtune.xce{$k}.qnpn13g2[ib])
    let const.ib_low = min(const.ib_low, @q.xvga.xtune.xcb{$k}.qnpn13g2[ib])
  end
  let output = 0
  foreach k 1 2 3 4 5
    let output = output + @q.xvga.xout.xq{$k}.qnpn13g2[ic]
    let const.ib_low = min(const.ib_low, @q.xvga.xout.xq{$k}.qnpn13g2[ib])
  end
  foreach q q0 q1 qin qout qtune qcas
    let const.ib_low = min(const.ib_low, @q.xvga.xbias.x{$q}.qnpn13g2[ib])
  end

  * STAGE AND BIAS CURRENTS
  * The bias current is what vdd supplies beyond the three stage collectors.
  let input_ma = 1000*input
  let tune_ma = 1000*tune
  let output_ma = 1000*output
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
