#------------------------------------------------------------------------------
# Makefile  ustpa build, benches, tests and sign-off
#------------------------------------------------------------------------------
BENCH   ?= tone
CORNER  ?= tt_3v3_27
CONFIG  ?= signoff/ustpa.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The venv must come from Python 3.11; a login shell may find a newer python3.
PYTHON311 ?= $(firstword $(wildcard /root/.pyenv/versions/3.11*/bin/python3.11) \
                         $(shell command -v python3.11))
VENV    := build/venv
PY      := $(VENV)/bin/python

.PHONY: all venv test bench trim signoff check bias-mismatch review-runs \
        layout extract model evm datasheet crossings trim-corners clean

all: check

#------------------------------------------------------------------------------
# Python environment
#------------------------------------------------------------------------------
venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	@test -n "$(PYTHON311)" || { echo "python3.11 not found" >&2; exit 1; }
	$(PYTHON311) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

#------------------------------------------------------------------------------
# Tests and sign-off
#------------------------------------------------------------------------------
test: venv
	$(PY) -m pytest tests/cases -q

bench: venv
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: venv
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; \
	echo "== pending"; cat signoff/pending; exit $$status

check: test signoff

#------------------------------------------------------------------------------
# Trim and design runs outside CI
#------------------------------------------------------------------------------
trim: venv
	signoff sim $(CONFIG) trim --corner tt_3v3_27
	cp build/signoff/ustpa.sim.trim/spec/trim/tt_3v3_27/trim.inc benches/trim.inc

bias-mismatch: venv
	signoff sim $(CONFIG) bias_dc --corner tt_3v3_27 --samples 30

layout extract model evm datasheet crossings trim-corners:
	@echo "make $@: not built yet (see signoff/pending)" >&2; exit 1

clean:
	rm -rf build
