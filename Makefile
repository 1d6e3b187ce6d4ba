# ----------------------------------------------------------------------------
# Makefile
# GIBRES benches, tests and sign-off
# ----------------------------------------------------------------------------
CONFIG   := signoff/gibres.toml
BENCHES  := filter_ac trim mismatch thd noise idd tuning_loop startup ptat_start filter_loop
PYTHON   := python3

.PHONY: all check deps test signoff $(BENCHES)

# ---- typical corner, one bench at a time -----------------------------------
all: deps
	@$(MAKE) --no-print-directory results

.PHONY: results
results: $(BENCHES)
	@$(PYTHON) -m gibres.results $(BENCHES)

# A missed row makes signoff sim exit 1; the results table then shows it,
# and a bench that gave no figure fails there.
$(BENCHES):
	@mkdir -p build/tt
	-signoff sim $(CONFIG) $@ --corner tt > build/tt/$@.log 2>&1

# ---- tests and the whole sign-off ------------------------------------------
check: deps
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
