resistor load
* Vdd sits at twice its level until 1.5 ns, so only the last nanosecond gives V^2/R
Vdd vdd 0 pwl(0 3 1.5n 3 1.6n 1.5)
Vlogic logic 0 1.2
R1 vdd 0 100
R2 logic 0 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2n 3n
wrdata resistor.txt i(Vdd) i(Vlogic)
.endc
.end
