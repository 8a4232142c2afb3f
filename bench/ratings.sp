ratings: operating point of every MOS device at vctrl 0 and 1.2 V, for the terminal-pair ratings
.include $ROOT/bench/chain_fixture.sp

* TERMINATIONS
Rsource rf_in 0 50
Rload rf_out 0 50

.control
set filetype=ascii
foreach v 0 1200
  alterparam vctrl_mv = $v
  reset
  op
  write op_{$v}.raw all
  destroy all
end
listing expand > listing.txt
.endc
.end
