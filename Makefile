# ==========================================================================
# Makefile  build, sign-off and simulation targets
# ==========================================================================

CONFIG  ?= prim
CORNERS ?=
N       ?= 40
PYTHON  ?= python3
VENV    ?= .venv
HDL21   ?= .venv-hdl21
SIGNOFF ?= signoff

# The package always runs from this tree, so a patched copy runs its own code.
RUN  = PYTHONPATH=$(CURDIR) $(VENV)/bin/python
PLAN = $(RUN) -m slicebias.cli plan
TOML = signoff/$(CONFIG).toml
HOLD = $(RUN) -m slicebias.verify.figures signoff/ptat.toml
MC   = $(RUN) -m slicebias.analysis.mc
CONV = $(RUN) -m slicebias.verify.convergence

# GDS and marks of every cell of the configuration, and the fixed list of
# rings and dummies that a block must hold
PAIRS = $$(for cell in $$($(PLAN) $(TOML) cells); do \
	     echo build/gds/$$cell.gds build/marks/$$cell.json; done)
REQUIRED_ptat = tests/cases/ptat_ref_required_marks.txt
REQUIRED = $(if $(REQUIRED_$(CONFIG)),--required $(REQUIRED_$(CONFIG)))

.PHONY: venv venv-hdl21 gds drc lvs pex sim mc marks order picture datasheet figures study test clean

# ---------------------------------------------------------------------------
# Environment
# ---------------------------------------------------------------------------
venv: $(VENV)/.ready

$(VENV)/.ready: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check 'klayout>=0.28' numpy matplotlib pytest
	touch $@

# Hdl21 generators of the schematic netlists, kept apart from the main package
venv-hdl21: $(HDL21)/.ready

$(HDL21)/.ready: slicebias/hdl21/requirements.txt
	$(PYTHON) -m venv $(HDL21)
	$(HDL21)/bin/pip install --quiet --disable-pip-version-check -r slicebias/hdl21/requirements.txt
	touch $@

# ---------------------------------------------------------------------------
# Views
# ---------------------------------------------------------------------------
gds: venv venv-hdl21
	$(RUN) -m slicebias.cli build $(CONFIG)

marks: gds
	$(RUN) -m slicebias.cli check-marks $(REQUIRED) $(PAIRS)

# Unit order of the matched groups that each cell's call promises
order: gds
	$(RUN) -m slicebias.cli check-order $(PAIRS)

# Picture of the block's layout for its datasheet
picture:
	$(MAKE) gds CONFIG=ptat
	cp build/png/ptat_ref.png doc/ptat_ref_layout.png

# Datasheet of a block from a whole sign-off run of the committed tree. CONFIG=cp
# writes cp_core's, and any other CONFIG writes ptat_ref's.
SHEET_CONFIG    = $(if $(filter cp,$(CONFIG)),cp,ptat)
SHEET_CELL_ptat = ptat_ref
SHEET_CELL_cp   = cp_core
SHEET_DOC_ptat  = ptat_ref
SHEET_DOC_cp    = cp_core_schematic
SHEET_CELL      = $(SHEET_CELL_$(SHEET_CONFIG))
SHEET_DOC       = $(SHEET_DOC_$(SHEET_CONFIG))

datasheet:
	git diff --quiet HEAD -- . ':!doc/$(SHEET_DOC).md' ':!doc/$(SHEET_DOC)_*.png' || \
	  { echo "datasheet: commit first"; exit 1; }
	$(MAKE) gds CONFIG=$(SHEET_CONFIG)
	$(SIGNOFF) run signoff/$(SHEET_CONFIG).toml
	$(RUN) -m slicebias.views.datasheet $(SHEET_CELL)

# Loop phase margin and the amplifier's gain against VDD on the schematic
figures:
	$(MAKE) gds CONFIG=ptat
	status=0; \
	$(HOLD) --bench supply_ic --figure vdd_gain_db --min 70 --temps -40 27 125 || status=1; \
	$(HOLD) --bench loop --figure loop_pm --min 60 --temps -40 27 125 || status=1; \
	exit $$status

# Start-up study of ptat_ref, outside CI; it writes doc/startup_study.md
study: venv
	$(RUN) -m slicebias.analysis.startup_sweep run
	$(RUN) -m slicebias.analysis.startup_sweep budget --variant base
	$(RUN) -m slicebias.analysis.startup_sweep report

# ---------------------------------------------------------------------------
# Sign-off groups
# ---------------------------------------------------------------------------
drc lvs pex: gds
	$(SIGNOFF) run $(TOML) --only $@

sim: gds
	corners="$(CORNERS)"; \
	[ -n "$$corners" ] || corners=$$($(PLAN) $(TOML) corners); \
	for bench in $$($(PLAN) $(TOML) benches); do \
	  for corner in $$corners; do \
	    $(SIGNOFF) sim $(TOML) $$bench --corner $$corner || exit 1; \
	  done; \
	done

# The spread report of a bench is written even when its run fails, because
# a missed spread needs its histogram most. Make still stops after that bench.
mc: gds
	reports=$$($(PLAN) $(TOML) mc-reports) || exit 1; \
	for bench in $$($(PLAN) $(TOML) mc); do \
	  status=0; \
	  $(SIGNOFF) sim $(TOML) $$bench --samples $(N) || status=1; \
	  echo "$$reports" | while read -r sampled figure folder name limit unit; do \
	    [ "$$sampled" = "$$bench" ] || continue; \
	    $(MC) $$folder --point tt --figure $$figure --samples $(N) --limit $$limit \
	      $${unit:+--unit $$unit} --png build/mc/$$name.png --report build/mc/$$name.md \
	      --command "make mc CONFIG=$(CONFIG) N=$(N)" || exit 1; \
	  done || status=1; \
	  [ $$status -eq 0 ] || exit 1; \
	done

# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------
test: venv venv-hdl21
	$(RUN) -m pytest -q
	$(MAKE) marks CONFIG=prim
	$(MAKE) order CONFIG=prim
	$(SIGNOFF) run signoff/prim.toml
	$(MAKE) figures
	$(MAKE) marks CONFIG=ptat
	$(MAKE) order CONFIG=ptat
	$(SIGNOFF) run signoff/ptat.toml
	$(MAKE) gds CONFIG=cp
	$(SIGNOFF) run signoff/cp.toml
	$(CONV) --pending signoff/pending build/signoff/ptat build/signoff/cp

clean:
	rm -rf build spec
