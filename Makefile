# ============================================================================
# Makefile  Lock-in amplifier benches, tests and sign-off
# ============================================================================

CONFIG  ?= signoff/lia.toml
CORNER  ?= tt
PYTHON  ?= python3
BENCHES := gain noise rectify rectify_range cmrr startup power highpass transconductor \
           stability_preamp stability_transconductor stability_tia preamp preamp_pair_noise tia bias

.PHONY: all test measure-tests signoff lock $(BENCHES) clean

all: test

# ----------------------------------------------------------------------------
# One bench at one corner while designing (make rectify CORNER=ss_cold)
# ----------------------------------------------------------------------------
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# ----------------------------------------------------------------------------
# What CI runs
# ----------------------------------------------------------------------------
test: measure-tests signoff

measure-tests:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# ----------------------------------------------------------------------------
# Locked limits, copied from the shared lock beside the work tree
# ----------------------------------------------------------------------------
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
