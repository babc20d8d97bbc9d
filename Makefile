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

.PHONY: all venv test bench trim signoff check bias-mismatch stress layout extract \
        pictures crossings trim-corners memory package identify model evm \
        mismatch-corners linearity datasheet datasheet-linearity clean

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

bench: venv layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: venv layout
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; \
	echo "== pending"; cat signoff/pending; exit $$status

check: test signoff

#------------------------------------------------------------------------------
# Trim and design runs outside CI
#------------------------------------------------------------------------------
trim: venv layout
	signoff sim $(CONFIG) trim --corner tt_3v3_27
	cp build/signoff/ustpa.sim.trim/spec/trim/tt_3v3_27/trim.inc benches/trim.inc

bias-mismatch: venv
	signoff sim $(CONFIG) bias_dc --corner tt_3v3_27 --samples 30

# Device probes need the schematic core.
stress: venv
	signoff sim $(CONFIG) stress --schematic --corner $(CORNERS) --out build/stress

#------------------------------------------------------------------------------
# Range crossings outside the signed corners
#------------------------------------------------------------------------------
CORNERS   := tt_3v3_27,ss_3v0_m20,ss_3v0_85,ff_3v6_m20
CROSSINGS := ff_3v0_85,ss_3v0_m20_rlo,ss_3v0_85_rlo,ss_3v6_85_rlo_d162,ss_3v6_85_rlo_d198,ff_3v6_m20_rhi

# The buffer's headroom figures probe devices, so that bench runs on the schematic.
crossings: venv layout
	@status=0; \
	signoff sim benches/crossings.toml tone twotone compression sp quiescent model \
	    --corner $(CROSSINGS) --out build/crossings || status=1; \
	signoff sim benches/crossings.toml bias_dc casbuf_dc vbuf_loop --schematic \
	    --corner $(CROSSINGS) --out build/crossings-blocks || status=1; \
	exit $$status

trim-corners: venv layout
	signoff sim benches/crossings.toml trim_drift \
	    --corner $(CORNERS),$(CROSSINGS) --out build/trim-corners

#------------------------------------------------------------------------------
# Bias settling and two-tone spacing
#------------------------------------------------------------------------------
MEMORY_CORNERS := tt_3v3_27,ss_3v0_m20,ff_3v6_m20

memory: venv layout
	signoff sim $(CONFIG) settling twotone twotone20 --corner $(MEMORY_CORNERS) --out build/memory

#------------------------------------------------------------------------------
# The whole circuit on bond wires
#------------------------------------------------------------------------------
PACKAGE_CORNERS := tt_3v3_27,ss_3v0_85,ff_3v6_m20
STEP_CORNERS    := ff_3v6_m20,ss_3v0_m20

package: venv layout
	@status=0; \
	signoff sim $(CONFIG) tone_package twotone_package compression_package \
	    --corner $(PACKAGE_CORNERS) --out build/package || status=1; \
	signoff sim $(CONFIG) supply_step --corner $(STEP_CORNERS) --out build/package-step || status=1; \
	signoff sim benches/crossings.toml sp_package \
	    --corner $(CROSSINGS) --out build/package-crossings || status=1; \
	exit $$status

#------------------------------------------------------------------------------
# IMD3 against output power and stage current
#------------------------------------------------------------------------------
linearity: venv layout
	signoff sim $(CONFIG) linearity --corner tt_3v3_27 --out build/linearity

#------------------------------------------------------------------------------
# Layout and extraction
#------------------------------------------------------------------------------
LAYOUTS := ustpa_pa_core ustpa_casbuf
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUTS:%=build/layout/%.gds)

# Magic exits 0 after a script error, so the GDS itself is the proof of a run.
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	rm -f $@
	$(MAGIC) $< > build/layout/$*.log 2>&1 < /dev/null
	@test -s $@ || { echo "$<: no GDS written, see build/layout/$*.log" >&2; exit 1; }

extract: layout
	@for cell in $(LAYOUTS); do \
	    signoff extract signoff/$$cell.toml $$cell || exit 1; \
	done

pictures: layout
	@for cell in $(LAYOUTS); do \
	    $(PYTHON_EXE) layout/picture.py build/layout/$$cell.gds doc/layout_$$cell.png || exit 1; \
	done

#------------------------------------------------------------------------------
# Behavioural model, EVM and datasheet
#------------------------------------------------------------------------------
MODEL_RUN := build/model/spec/identify/$(CORNER)

# A fresh identification at CORNER: the nominal and aux-off sweeps.
identify: venv layout
	signoff sim $(CONFIG) identify --corner $(CORNER) --out build/model

model: identify
	$(PY) -m ustpa.model $(MODEL_RUN)/sweep_nominal/sweep.raw $(MODEL_RUN)/sweep_aux_off/sweep.raw

evm: identify
	$(PY) -m ustpa.evm $(MODEL_RUN)/model.json

# Mismatch samples at the corners that CI leaves out.
mismatch-corners: venv layout
	signoff sim $(CONFIG) mismatch --corner ss_3v0_m20,ff_3v6_m20 --samples 30 \
	    --out build/mismatch-corners

# Curves from the last make signoff (or .ci/run) in this tree; the run folder
# is never made here.
SIGNOFF_RUN := build/signoff/ustpa

datasheet: $(SIGNOFF_RUN) venv
	$(PY) -m ustpa.datasheet $(SIGNOFF_RUN) doc

$(SIGNOFF_RUN):
	@echo "$@: no such run folder; make signoff (or make check) writes it" >&2; exit 1

# The IMD3 against output power figure from the last make linearity
LINEARITY_RUN := build/linearity

datasheet-linearity: $(LINEARITY_RUN) venv
	$(PY) -m ustpa.datasheet --linearity $(LINEARITY_RUN) doc

$(LINEARITY_RUN):
	@echo "$@: no such run folder; make linearity writes it" >&2; exit 1

clean:
	rm -rf build
