# ----------------------------------------------------------------------------
# Makefile
# GIBRES layout, benches, tests and sign-off
# ----------------------------------------------------------------------------
CONFIG     := signoff/gibres.toml
RUN_FOLDER := build/signoff/gibres
BENCHES    := filter_ac trim mismatch thd noise idd tuning_loop startup startup_vcm ptat_start filter_loop cm_step powerdown pd_ramp \
              oa_offset master_current array_spread cm_offset
CELLS      := gibres_array gibres_bdpair
PYTHON     := python3
PYTHON_EXE ?= python3
MAGIC      := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
JOBS       ?= 8

.PHONY: all results check deps test signoff layout layout-png plots model bench-model crossings records $(BENCHES)

# ---- typical corner, benches side by side ----------------------------------
all: deps layout model
	@$(MAKE) --no-print-directory -j$(JOBS) results

results: $(BENCHES) bench-model
	@$(PYTHON) -m gibres.results $(BENCHES) model

# A missed row makes signoff sim exit 1; the results table then shows it,
# and a bench that gave no figure fails there. The trim bench runs 34
# simulations and mismatch 30, so they get more cores than the rest.
CORES_trim     := 4
CORES_mismatch := 2

$(BENCHES):
	@mkdir -p build/tt
	-signoff sim -j $(or $(CORES_$@),1) $(CONFIG) $@ --corner tt > build/tt/$@.log 2>&1

bench-model: model
	@mkdir -p build/tt
	-signoff sim -j 1 $(CONFIG) model --corner tt > build/tt/model.log 2>&1

# ---- drawn core ------------------------------------------------------------
layout: $(CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@[ -n "$(PDK_ROOT)" ] && [ -f "$(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc" ] || \
	  { echo "layout: no sky130A kit under PDK_ROOT ('$(PDK_ROOT)')" >&2; exit 1; }
	@command -v magic >/dev/null || { echo "layout: magic is not on PATH" >&2; exit 1; }
	@mkdir -p build/layout
	$(MAGIC) $< > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log >&2; exit 1; }
	@[ -s $@ ] || { echo "layout: $< wrote no $@" >&2; exit 1; }

layout-png: layout
	$(PYTHON_EXE) layout/plot.py $(foreach cell,$(CELLS),build/layout/$(cell).gds doc/$(cell).png)

# ---- datasheet curves, from the last sign-off run --------------------------
plots: layout-png
	$(PYTHON) -m gibres.plots $(RUN_FOLDER) --out doc/plots

# ---- Verilog-A model -------------------------------------------------------
model: build/model/gibres.osdi

build/model/gibres.osdi: model/gibres.va
	@command -v openvaf >/dev/null || { echo "model: openvaf is not on PATH" >&2; exit 1; }
	@mkdir -p build/model
	openvaf $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log >&2; exit 1; }
	@[ -s $@ ] || { echo "model: openvaf wrote no $@" >&2; exit 1; }

# ---- crossings, outside CI -------------------------------------------------
crossings: deps layout model
	$(PYTHON) -m gibres.crossings

# ---- model records, outside CI ---------------------------------------------
records: deps layout model
	$(PYTHON) -m gibres.records

# ---- tests and the whole sign-off ------------------------------------------
check: deps layout model
	@$(MAKE) --no-print-directory test signoff

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done
