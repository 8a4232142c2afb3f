attenuator: 10 dB matched pi between 50 ohm ports, noiseless load, at 290 K and at 85 C
Vsource source 0 dc 0 ac 1
Rsource source in 50
R1 in 0 96.248
R2 in out 71.151
R3 out 0 96.248
Rload out 0 50 noisy=0
.control
set num_threads=1
option temp=16.85
noise v(out) vsource lin 1 60g 60g
setplot noise1
let density = inoise_spectrum
echo "16.85 $&density" > attenuator.txt
option temp=85
noise v(out) vsource lin 1 60g 60g
setplot noise3
let density = inoise_spectrum
echo "85 $&density" >> attenuator.txt
.endc
.end
