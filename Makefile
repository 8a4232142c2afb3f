.PHONY: test unit signoff

test: unit signoff

unit:
	python3 -m pytest -q tests

signoff:
	signoff run signoff/rx_chain.toml
