# mellow-quad: benches through signoff, which supplies the kit's corners and netlists
CONFIG := signoff/mellow_quad.toml
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
LAYOUT_SCRIPTS := $(wildcard layout/*.py)
DRAWN := signoff/cap_array.toml signoff/ota_qfg.toml signoff/buffers.toml

.PHONY: typ corners mc gds layout test

# the whole filter at 27 C and 1.2 V
typ:
	signoff sim $(CONFIG) whole --corner tt

# the whole filter at every corner of the configuration
corners:
	signoff sim $(CONFIG) whole

# ten fixed-seed mismatch samples at tt
mc:
	signoff sim $(CONFIG) whole --corner tt --samples 10

# every layout script, each into build/NAME.gds
gds:
	mkdir -p build/klayout
	for script in $(LAYOUT_SCRIPTS); do \
		KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout KLAYOUT_HOME=build/klayout \
			klayout -zz -r $$script -rd out=build/$$(basename $$script .py).gds || exit 1; \
	done

# the drawn blocks, then DRC, LVS and each block's own row on its extracted netlist
layout: gds
	for config in $(DRAWN); do signoff run $$config || exit 1; done

# script tests, the drawn blocks, then the whole sign-off
test: layout
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)
