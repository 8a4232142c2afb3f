* Bits with their estimated port wire loads
.subckt bit180_wired in out ctl ctl_n gnd
Xbit in out ctl ctl_n gnd bit180
* 50 um of feed line at each port
Xwire_in in gnd cparasitic c=5f
Xwire_out out gnd cparasitic c=5f
.ends bit180_wired

.subckt bit22p5_wired in out ctl ctl_n gnd
Xbit in out ctl ctl_n gnd bit22p5
* 50 um of feed line at each port
Xwire_in in gnd cparasitic c=5f
Xwire_out out gnd cparasitic c=5f
.ends bit22p5_wired

.subckt bit45_wired in out ctl ctl_n gnd
Xbit in out ctl ctl_n gnd bit45
* 50 um of feed line at each port
Xwire_in in gnd cparasitic c=5f
Xwire_out out gnd cparasitic c=5f
.ends bit45_wired

.subckt bit11p25_wired in out ctl ctl_n gnd
Xbit in out ctl ctl_n gnd bit11p25
* 50 um of feed line at each port
Xwire_in in gnd cparasitic c=5f
Xwire_out out gnd cparasitic c=5f
.ends bit11p25_wired

.subckt bit90_wired in out ctl ctl_n gnd
Xbit in out ctl ctl_n gnd bit90
* 50 um of feed line at each port
Xwire_in in gnd cparasitic c=5f
Xwire_out out gnd cparasitic c=5f
.ends bit90_wired
