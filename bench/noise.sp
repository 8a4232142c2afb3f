noise: input-referred noise at 60 GHz, vctrl 1.2 V, every code
.include $ROOT/bench/chain_fixture.sp
.options sparse

* SOURCE AND LOAD
Vsource source 0 dc 0 ac 1
Rsource source rf_in 50
Rload rf_out 0 50

.control
alterparam vctrl_mv = 1200
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $k
  reset
  noise v(rf_out) vsource lin 1 60g 60g
  setplot noise1
  let density = inoise_spectrum
  echo "$k $&density" >> noise.txt
  destroy all
end
.endc
.end
