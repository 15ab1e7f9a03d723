# ============================================================================
# Makefile  Build and check the vaultflop cell library
# ============================================================================

PYTHON   ?= python3.11
VENV      = .venv
VENV_HDL  = .venv-hdl
PY        = $(VENV)/bin/python
PY_HDL    = $(VENV_HDL)/bin/python
CONFIG    = signoff/vaultflop.toml
LIMITS    = signoff/vaultflop.limits.toml
TYPICAL   = tt_3p30V_27C
BEFORE    = doc/sizing/vaultflop_$(TYPICAL)_b30342d.lib

CELLS     = $(sort $(basename $(notdir $(wildcard cells/*.stick))))
SCHEMATIC = $(sort $(filter-out __init__,$(basename $(notdir $(wildcard vaultflop/cells/*.py)))))

export PYTHONDONTWRITEBYTECODE = 1

.PHONY: all venv cells extract lib verilog compare block datasheet update check clean

all: cells extract lib verilog compare

# ----------------------------------------------------------------------------
# Virtual environments
# ----------------------------------------------------------------------------

venv: $(VENV)/.done $(VENV_HDL)/.done

$(VENV)/.done: requirements.txt
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# A failed hdl21 install leaves no marker, and the netlist step then falls
# back to the plain writer.
$(VENV_HDL)/.done: requirements-hdl.txt
	rm -rf $(VENV_HDL)
	$(PYTHON) -m venv $(VENV_HDL)
	if $(VENV_HDL)/bin/pip install --quiet --no-cache-dir -r requirements-hdl.txt; then touch $@; \
	else echo "warning: hdl21 did not install, the plain SPICE writer takes over" >&2; fi

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

cells: venv
	rm -rf build/spice build/gds build/lef
	if [ -f $(VENV_HDL)/.done ]; then $(PY_HDL) -m vaultflop.netlist --out build/spice $(SCHEMATIC); \
	else $(PY) -m vaultflop.netlist --fallback --out build/spice $(SCHEMATIC); fi
	$(PY) -m vaultflop.layout --gds build/gds --lef build/lef $(CELLS)

extract: cells
	signoff extract $(CONFIG) $(CELLS)

lib: extract
	rm -rf build/lib build/char
	$(PY) -m vaultflop.characterize --limits $(LIMITS) --netlists build/extracted \
	    --lef build/lef --runs build/char --out build/lib $(CELLS)

verilog: lib
	rm -rf build/verilog
	$(PY) -m vaultflop.views.verilog --lib build/lib/vaultflop_$(TYPICAL).lib --out build/verilog $(CELLS)

compare: lib
	$(PY) -m vaultflop.views.compare --lib build/lib/vaultflop_$(TYPICAL).lib --before $(BEFORE) \
	    --out build/doc/kit_comparison.rst

block datasheet:
	@echo "make $@: this view is not part of the library yet (see signoff/pending)" >&2
	@false

# CI never runs this target, so a stale committed view fails [[rebuilt]].
# Extraction matches the layout against the committed schematics, so these
# are copied before the extracted views are built.
update:
	$(MAKE) cells
	cp build/spice/*.spice cells/
	cp build/lef/*.lef lef/
	$(MAKE) lib verilog compare
	mkdir -p lib verilog
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	cp build/doc/kit_comparison.rst doc/

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

check: venv
	$(PY) -m pytest -q tests
	signoff run $(CONFIG)

clean:
	rm -rf build
