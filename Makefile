.PHONY: test unit signoff steer r1 band crossings

test: unit signoff

unit:
	python3 -m pytest -q tests

signoff:
	signoff run signoff/rx_chain.toml

# 32-code steering transient at tt, printing each code's phase and gain
steer:
	signoff sim signoff/rx_chain.toml steer --corner tt

# Lg, Cx and tuning span sweep at tt, ss_hot and ff_cold, written to doc/r1_sweep.rst
r1:
	python3 bench/vga_r1.py

# Tuning current span at the chosen Lg and Cx, on the schematic cores, printed in each corner's run.log
band:
	python3 bench/vga_swept.py
	signoff sim signoff/rx_chain.toml vga_band --schematic --corner tt,ss_hot,ff_cold

# Shortest bench of each block at the supply, temperature and passive crossings, written to doc/crossings.rst
crossings:
	python3 bench/crossings.py
