pad network
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
R1 p1 a 10
C1 a 0 50f
L1 a b 100p
R2 b p2 20
C2 p2 0 30f
.csparam Rbase=50
.control
set num_threads=1
sp lin 8 57g 64g
wrs2p pad.s2p
.endc
.end
