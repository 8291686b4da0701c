# mellow-quad: benches through signoff, which supplies the kit's corners and netlists
CONFIG := signoff/mellow_quad.toml
PYTHON ?= python3

.PHONY: typ corners mc test

# the whole filter at 27 C and 1.2 V
typ:
	signoff sim $(CONFIG) whole --corner tt

# the whole filter at every corner of the configuration
corners:
	signoff sim $(CONFIG) whole

# ten fixed-seed mismatch samples at tt
mc:
	signoff sim $(CONFIG) whole --corner tt --samples 10

# script tests, then the whole sign-off
test:
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)
