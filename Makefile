# ----------------------------------------------------------------------------
# Makefile
# GIBRES benches, tests and sign-off
# ----------------------------------------------------------------------------
CONFIG   := signoff/gibres.toml
BENCHES  := filter_ac trim mismatch thd noise idd tuning_loop startup ptat_start filter_loop
PYTHON   := python3

.PHONY: all check test signoff $(BENCHES)

# ---- typical corner, one bench at a time -----------------------------------
all: $(BENCHES)
	@$(PYTHON) -m gibres.results $(BENCHES)

$(BENCHES):
	@mkdir -p build/tt
	signoff sim $(CONFIG) $@ --corner tt > build/tt/$@.log 2>&1 || (cat build/tt/$@.log; false)

# ---- tests and the whole sign-off ------------------------------------------
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done
