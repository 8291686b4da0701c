# mellow-quad: benches through signoff, which supplies the kit's corners and netlists
CONFIG := signoff/mellow_quad.toml
PYTHON ?= python3
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
LAYOUT_SCRIPTS := $(wildcard layout/*.py)
DRAWN := signoff/cap_array.toml signoff/ota_qfg.toml signoff/replica.toml signoff/buffers.toml signoff/vdba1.toml signoff/vdba2.toml

.PHONY: typ corners mc model gds merged layout flow test

# signoff sim exits 1 both for a missed row and for a run that gave no value. Only the
# second is an error here; a missed row stays in the printed table.
define sim_report
mkdir -p build; signoff sim $(CONFIG) $(1) 2>&1 | tee build/$(2).log; \
if grep -q "not measured\|exited with\|error:" build/$(2).log; then echo "$(2): a run gave no value" >&2; exit 1; fi
endef

# One whole-filter run at tt and ibias 100 nA, on the drawn blocks that merged extracts. signoff
# sim prints every figure and each row's verdict; a missed row is printed as missed and is no
# error of make.
typ: merged
	@$(call sim_report,whole --corner tt --samples 0 --at ibias=100n,typ)

# the whole filter at every corner of the configuration
corners: merged
	@$(call sim_report,whole --samples 0,corners)

# thirty fixed-seed mismatch samples at tt (CI runs ten)
mc: merged
	@$(call sim_report,whole --corner tt --samples 30 --at ibias=100n,mc)

# The model bench at every corner, then the model's long records from each corner's parameters.
# records.py gets absolute paths, because under a relative --out it does not find its own runs.
MODEL_RUNS := build/model/runs
model: merged
	@$(call sim_report,model --samples 0 --out $(MODEL_RUNS),model)
	@if [ -f model/records.py ]; then \
		for params in $(MODEL_RUNS)/spec/model/*/params.json; do \
			corner=$$(basename $$(dirname $$params)); \
			$(PYTHON) model/records.py $$(realpath $$params) --out $(CURDIR)/build/model/$$corner || exit 1; \
			echo "model records for $$corner in build/model/$$corner"; \
		done; \
	else \
		echo "model/records.py does not exist, so no records were written"; \
	fi

# every layout script, each into build/NAME.gds
gds:
	mkdir -p build/klayout
	for script in $(LAYOUT_SCRIPTS); do \
		KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout KLAYOUT_HOME=build/klayout \
			klayout -zz -r $$script -rd out=build/$$(basename $$script .py).gds || exit 1; \
	done

# Magic's netlists of the drawn transistor blocks, with their parallel fingers merged
MERGED := ota_qfg replica_unit replica buf_qfg_x1 buf_qfg_x3 vdba1 vdba2
merged: gds
	signoff extract signoff/extraction.toml $(MERGED)
	for cell in $(MERGED); do \
		$(PYTHON) scripts/merge_fingers.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

# the drawn blocks, then DRC, LVS and each block's own row on its extracted netlist
layout: merged
	for config in $(DRAWN); do signoff run $$config || exit 1; done

# cal_fsm through the stock OpenROAD flow, with its worst slack and violation count
FLOW_RUN := build/flow/reports/ihp-sg13g2/cal_fsm/base
flow:
	bash benches/flow.sh
	@echo "flow: reports in $(FLOW_RUN), logs and metrics in $(subst reports,logs,$(FLOW_RUN)), layout in $(subst reports,results,$(FLOW_RUN))"

# The script tests and each drawn block's sign-off run go in the background beside the whole
# sign-off, which takes longest. Each background log is printed once everything has ended, then
# the open items, then the whole sign-off's verdict again as the last line. Any run that fails
# fails the target.
test: merged
	@mkdir -p build/test; rm -f build/test/*.log; pids=""; \
	$(PYTHON) -m pytest -q tests > build/test/pytest.log 2>&1 & pids="$$pids $$!"; \
	for config in $(DRAWN); do \
		signoff run $$config > build/test/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run $(CONFIG) 2>&1 | tee build/test/whole_signoff.txt; status=$${PIPESTATUS[0]}; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for log in build/test/*.log; do echo "== $$log"; cat $$log; done; \
	echo "== open items (signoff/pending)"; cat signoff/pending; \
	echo "== whole sign-off ($(CONFIG))"; tail -n 1 build/test/whole_signoff.txt; \
	exit $$status
