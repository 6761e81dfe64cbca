# 2.45 GHz class E power amplifier, SKY130

PYTHON ?= python3
VENV := build/venv
ACTIVATE := PATH=$(CURDIR)/$(VENV)/bin:$$PATH

.PHONY: all tx stability model test signoff corners crossed sweeps rc-fast rc-breakdown rc-steps datasheet-plots clean

all: test signoff

$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# main job: the tx bench at the typical corner
tx: $(VENV)/done merged
	$(ACTIVATE) signoff sim signoff/pa.toml tx --corner tt --samples 0

stability: $(VENV)/done merged
	$(ACTIVATE) signoff sim signoff/pa.toml stability --corner tt --samples 0

# tx at every corner, one at a time
corners: $(VENV)/done merged
	for corner in tt ss_hot ss_cold ff_hot ff_cold; do \
	  $(ACTIVATE) signoff sim signoff/pa.toml tx --corner $$corner --samples 0 || exit 1; \
	done

# tx and stability at the crossed corners, outside the sign-off
crossed: $(VENV)/done merged
	$(ACTIVATE) python3 scripts/crossed_corners.py

# drive, supply and temperature sweeps at the typical corner, too long for CI
sweeps: $(VENV)/done merged model
	$(ACTIVATE) python3 scripts/sweeps.py

# ff_hot and ff_cold on the resistance-extracted core, a record too long for CI
rc-fast: $(VENV)/done merged
	$(ACTIVATE) signoff run signoff/rc/fast_corners.toml

# output power lost to each net group's extracted resistance at one corner, too long for CI
CORNER ?= ss_rclow_lv_hot
rc-breakdown: $(VENV)/done merged
	$(ACTIVATE) python3 scripts/rc_breakdown.py --corner $(CORNER) $(if $(JOBS),--jobs $(JOBS)) \
	  $(if $(NET_GROUPS),--groups $(NET_GROUPS))

# the four power steps at tt on both extractions, fixed-step tx runs side by side, too long for CI
rc-steps: $(VENV)/done merged
	$(ACTIVATE) python3 scripts/rc_steps.py $(if $(JOBS),--jobs $(JOBS))

# the datasheet's curves, from doc/sweeps and the last make signoff run
datasheet-plots: $(VENV)/done
	$(ACTIVATE) python3 doc/plot_datasheet.py

# compiled Verilog-A model
model: build/model/pa_env.osdi

build/model/pa_env.osdi: model/pa_env.va
	mkdir -p build/model
	openvaf $< -o $@

test: $(VENV)/done
	$(VENV)/bin/python -m pytest -q tests

CONFIG ?= signoff/pa.toml

signoff: $(VENV)/done merged model
	$(ACTIVATE) signoff run $(CONFIG)

clean:
	rm -rf build

include layout/layout.mk
