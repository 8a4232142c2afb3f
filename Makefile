.PHONY: test unit signoff steer r1 crossings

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

# Shortest bench of each block at the supply, temperature and passive crossings, written to doc/crossings.rst
crossings:
	python3 bench/crossings.py
