.PHONY: test signoff

test:
	python3 -m pytest -q tests
	signoff run signoff/rx_chain.toml

signoff:
	signoff run signoff/rx_chain.toml
