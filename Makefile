# ---------------------------------------------------------------------------
# Makefile -- build, test and sign off the ed_hv library
# ---------------------------------------------------------------------------

PY              = .venv/bin/python
VENV_STAMP      = .venv/.installed
SIGNOFF_CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TEST_STAGES     = .venv tools unit build charz figures block signoff-all
LIMITS          = signoff/ed_hv.limits.toml
TYPICAL_LIB     = build/liberty/ed_hv_typ_3p30V_25C.lib

# Each build step leaves a stamp, so that a later stage (signoff-all after
# charz in make test) reuses what an earlier one made instead of remaking it
SOURCES         = $(wildcard edris/*.py)
CHARZ_SOURCES   = $(wildcard edris/charz/*.py)
SCHEMATICS      = $(wildcard cells/ed_hv/*.spice)
GDS_STAMP       = build/gds/.stamp
LEF_STAMP       = build/lef/.stamp
EXTRACT_STAMP   = build/extracted/.stamp
CHARZ_REPORT    = build/charz/report.txt

.PHONY: all .venv tools gds lef trial build extract charz charz-budget figures views block \
        signoff-ed_hv signoff-all unit test clean

all: tools gds lef charz block signoff-ed_hv

# ---------------------------------------------------------------------------
# Python environment
# ---------------------------------------------------------------------------

.venv: $(VENV_STAMP)

$(VENV_STAMP): requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --disable-pip-version-check -r requirements.txt
	touch $@

# ---------------------------------------------------------------------------
# Tools
# ---------------------------------------------------------------------------

tools:
	bash scripts/check_tools.sh

# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------

gds: $(GDS_STAMP)

$(GDS_STAMP): $(VENV_STAMP) $(SOURCES)
	$(PY) -m edris.build --out build/gds
	touch $@

lef: $(LEF_STAMP)

$(LEF_STAMP): $(GDS_STAMP)
	$(PY) -m edris.lef --gds-dir build/gds --out build/lef
	touch $@

trial: $(VENV_STAMP)
	$(PY) -m edris.flexcell --out build/trial --drc

build: gds lef trial

# ---------------------------------------------------------------------------
# Characterisation
# ---------------------------------------------------------------------------

# signoff extract writes build/extracted/CELL.spice, the netlist that the
# arcs check simulates, so the characteriser reads the same one.
extract: $(EXTRACT_STAMP)

$(EXTRACT_STAMP): $(GDS_STAMP) $(SCHEMATICS) signoff/ed_hv.toml
	signoff extract signoff/ed_hv.toml
	touch $@

# the report is written last, so a failed run leaves none and runs again
charz: $(CHARZ_REPORT)

$(CHARZ_REPORT): $(EXTRACT_STAMP) $(CHARZ_SOURCES) edris/cells.py $(LIMITS)
	rm -f $@
	$(PY) -m edris.charz --limits $(LIMITS) --netlists build/extracted \
	    --out build/liberty --work build/charz/work --report $@.partial
	$(PY) -m edris.verilog --liberty $(TYPICAL_LIB) --out build/verilog
	mv $@.partial $@

# Benchmark, by hand and not in make test: every cell at both corners into
# build/charz_budget, the report's CPU total held to the ed_hv budget, and
# the Liberty compared with the committed views table by table
BUDGET_DIR     = build/charz_budget
BUDGET_WORKERS = 4
VIEW_LIBS      = $(sort $(wildcard views/liberty/*.lib))

charz-budget: $(EXTRACT_STAMP)
	$(PY) -m edris.charz --limits $(LIMITS) --netlists build/extracted \
	    --out $(BUDGET_DIR)/liberty --work $(BUDGET_DIR)/work \
	    --report $(BUDGET_DIR)/report.txt --workers $(BUDGET_WORKERS)
	@grep '^budget:' $(BUDGET_DIR)/report.txt
	@grep -q '^budget:.*within the budget' $(BUDGET_DIR)/report.txt
	$(PY) -m edris.charz.compare $(foreach lib,$(VIEW_LIBS),$(lib) $(BUDGET_DIR)/liberty/$(notdir $(lib)))

# second simulations and hand figures against the built Liberty
figures: $(VENV_STAMP)
	$(PY) -m pytest -q tests/figures

# Run views by hand after a layout or characterisation change, since
# sign-off compares the committed views with rebuilt ones.
views: lef charz
	mkdir -p views/lef views/liberty views/verilog
	cp build/lef/*.lef views/lef/
	cp build/liberty/*.lib views/liberty/
	cp build/verilog/*.v views/verilog/

# ---------------------------------------------------------------------------
# Block
# ---------------------------------------------------------------------------

# edris_ctrl placed and routed with ORFS on the built cells of build/gds;
# sign-off's routed check reads its final database and GDS
block: $(GDS_STAMP)
	bash scripts/block.sh

# ---------------------------------------------------------------------------
# Sign-off
# ---------------------------------------------------------------------------

signoff-ed_hv: $(GDS_STAMP) $(LEF_STAMP) $(CHARZ_REPORT)
	bash scripts/signoff_stage.sh signoff/ed_hv.toml

signoff-all: $(GDS_STAMP) $(LEF_STAMP) $(CHARZ_REPORT)
	@if [ -z "$(SIGNOFF_CONFIGS)" ]; then \
	    echo "edris: no sign-off configuration in signoff/" >&2; \
	    exit 1; \
	fi
	@failed=""; \
	for config in $(SIGNOFF_CONFIGS); do \
	    bash scripts/signoff_stage.sh $$config || failed="$$failed $$config"; \
	done; \
	if [ -n "$$failed" ]; then \
	    echo "edris: sign-off failed for:$$failed" >&2; \
	    exit 1; \
	fi

# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------

unit: $(VENV_STAMP)
	$(PY) -m pytest -q tests --ignore=tests/figures

test:
	@for stage in $(TEST_STAGES); do \
	    start=$$(date +%s); \
	    if ! $(MAKE) --no-print-directory $$stage; then \
	        echo "stage $$stage: failed after $$(( $$(date +%s) - start )) s" >&2; \
	        exit 1; \
	    fi; \
	    echo "stage $$stage: $$(( $$(date +%s) - start )) s"; \
	done

# ---------------------------------------------------------------------------
# Clean
# ---------------------------------------------------------------------------

clean:
	rm -rf build
