vga_band: tuning current span swept at the chosen Lg and Cx, the low end by the off-current fingers and the high end by the V-to-I resistor
.include $ROOT/build/swept/vga_swept.sp

.param vctrl_v = 1.2
.param lg_pick = 35p
.param cx_side = 2.2u
.param off_fingers = 1
.param rv_length = 4.3u

* PORTS AND SUPPLIES
Vp1 in_port 0 dc 0 ac 1 portnum 1 z0 50
Vp2 out_port 0 dc 0 ac 0 portnum 2 z0 50
.csparam Rbase=50
Vdd vdd 0 {vdd}
Vctrl ctrl_src 0 {vctrl_v}
Rctrl ctrl_src vctrl 1k
Iref vdd iref 100u

Xvga in_port out_port vctrl iref vdd 0 vga_swept lg={lg_pick} cxw={cx_side} noff={off_fingers} rvl={rv_length}

.options method=gear reltol=1e-4

.control
setplot const
foreach off 0.5 1 1.5 2
 foreach rv 2.5u 5.6u 12u 16u
  alterparam off_fingers = $off
  alterparam rv_length = $rv
  foreach v 0 1.2
    alterparam vctrl_v = $v
    reset
    op
    let tune_ma = 8000*@q.xvga.xtune.xcb1.qnpn13g2[ic]
    echo "band off $off rv $rv vctrl $v tune_ma $&tune_ma"
    destroy all
  end
  let gain_low = 1000
  let gain_high = -1000
  let phase_low = 1000
  let phase_high = -1000
  let phase_last = 0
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
    let const.gain_low = min(const.gain_low, gain)
    let const.gain_high = max(const.gain_high, gain)
    let const.phase_low = min(const.phase_low, phase)
    let const.phase_high = max(const.phase_high, phase)
    let const.steps = const.steps + 1
    destroy all
  end
  let range = const.gain_high - const.gain_low
  let spread = const.phase_high - const.phase_low
  echo "band off $off rv $rv steps $&const.steps range $&range phase $&spread"
 end
end
.endc
.end
