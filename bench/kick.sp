kick: charge kick at the cascode base, vctrl 1.2 V
.include $ROOT/netlist/vga.sp

* PORTS AND SUPPLIES
Rin in 0 50
Rout out 0 50
Vdd vdd 0 {vdd}
Vctrl ctrl_src 0 1.2
Rctrl ctrl_src vctrl 1k
Iref 0 iref 100u

Xvga in out vctrl iref vdd 0 vga

* KICK
* 300 mV for 20 ps with 10 ps edges, through 50 ohm and 5 fF onto the common-base base.
* vga has no port on that node, so the capacitor reaches it by its flattened name.
Vkick kick_src 0 pulse(0 0.3 200p 10p 10p 20p)
Rkick kick_src kick_feed 50
Xckick kick_feed xvga.xtune.cbase cap_cmim w=1.8u l=1.8u $ 5 fF

.options method=gear reltol=1e-4
.save v(xvga.xtune.cbase)
.tran 0.2p 3n 0 0.5p

.control
run
meas tran base_rest find v(xvga.xtune.cbase) at=190p
let deviation = abs(v(xvga.xtune.cbase) - base_rest)
meas tran early_peak max deviation from=250p to=750p
meas tran late_peak max deviation from=2.5n to=3n
let decay_ratio = late_peak/early_peak
let kick_mv = 1000*early_peak
echo "kick_mv = $&kick_mv"
echo "decay_ratio = $&decay_ratio"
.endc
.end
