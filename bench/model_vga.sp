model_vga: the amplifier alone between 50 ohm ports at vctrl 0.6 V
.include $ROOT/netlist/vga.sp

* PORTS AND SUPPLIES
Vport1 in 0 dc 0 ac 1 portnum 1 z0 50
Vport2 out 0 dc 0 ac 0 portnum 2 z0 50
.csparam Rbase=50
Vdd vdd 0 {vdd}
Vctrl ctrl_source 0 0.6
Rctrl ctrl_source vctrl 1k
Iref vdd iref 100u

Xvga in out vctrl iref vdd 0 vga

.options method=gear reltol=1e-4

.control
set num_threads=1
sp lin 8 57g 64g
wrs2p vga.s2p
.endc
.end
