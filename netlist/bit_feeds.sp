* Each wrapped bit with its share of the floorplan's feed lines: half of each line to a
* neighbouring bit, the whole line from the input pad (bit180) and the whole line to the
* amplifier (bit90), and the ungrounded end of each line at the bit's ports. The ground
* runs up to each core, so an end is only the stretch across the core to its pin. An end
* under 1 um, or none where a low-pass bit's coils meet on the grounded line, is kept as a
* 1 um pin landing. The chain and the model cascade these, so they see the same
* interconnect. Lengths and widths are the drawn ones that make layout prints.

.subckt bit180_fed in out ctl ctl_n gnd
Xfeed_in in feed_in gnd feed_line length=204.1u width=20u $ from the input pad
Xend_in feed_in port_in feed_end length=1u width=20u
Xbit port_in port_out ctl ctl_n gnd bit180_wired
Xend_out port_out feed_out feed_end length=1u width=20u
Xfeed_out feed_out out gnd feed_line length=128.6u width=20u $ half the line to bit22p5
.ends bit180_fed

.subckt bit22p5_fed in out ctl ctl_n gnd
Xfeed_in in feed_in gnd feed_line length=128.6u width=20u $ half the line from bit180
Xend_in feed_in port_in feed_end length=1u width=20u
Xbit port_in port_out ctl ctl_n gnd bit22p5_wired
Xend_out port_out feed_out feed_end length=29.6u width=20u
Xfeed_out feed_out out gnd feed_line length=41.6u width=20u $ half the line to bit45
.ends bit22p5_fed

.subckt bit45_fed in out ctl ctl_n gnd
Xfeed_in in feed_in gnd feed_line length=41.6u width=20u $ half the line from bit22p5
Xend_in feed_in port_in feed_end length=1u width=20u
Xbit port_in port_out ctl ctl_n gnd bit45_wired
Xend_out port_out feed_out feed_end length=26.6u width=20u
Xfeed_out feed_out out gnd feed_line length=215.4u width=20u $ half the line to bit11p25
.ends bit45_fed

.subckt bit11p25_fed in out ctl ctl_n gnd
Xfeed_in in feed_in gnd feed_line length=215.4u width=20u $ half the line from bit45
Xend_in feed_in port_in feed_end length=1u width=20u
Xbit port_in port_out ctl ctl_n gnd bit11p25_wired
Xend_out port_out feed_out feed_end length=10.2u width=20u
Xfeed_out feed_out out gnd feed_line length=182.0u width=20u $ half the line to bit90
.ends bit11p25_fed

.subckt bit90_fed in out ctl ctl_n gnd
Xfeed_in in feed_in gnd feed_line length=182.0u width=20u $ half the line from bit11p25
Xend_in feed_in port_in feed_end length=1u width=20u
Xbit port_in port_out ctl ctl_n gnd bit90_wired
Xend_out port_out feed_out feed_end length=1u width=20u
Xfeed_out feed_out out gnd feed_line length=330.2u width=20u $ to the amplifier's input
.ends bit90_fed
