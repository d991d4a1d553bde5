# ============================================================================
# Makefile  Lock-in amplifier benches, tests and sign-off
# ============================================================================

CONFIG  ?= signoff/lia.toml
CORNER  ?= tt
PYTHON  ?= python3
BENCHES := gain noise rectify rectify_range cmrr startup power highpass transconductor \
           stability_preamp stability_transconductor stability_tia preamp preamp_pair_noise tia bias

.PHONY: all test measure-tests signoff lock layout layout-picture $(BENCHES) clean

all: test

# ----------------------------------------------------------------------------
# One bench at one corner while designing (make rectify CORNER=ss_cold)
# ----------------------------------------------------------------------------
$(BENCHES): layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# ----------------------------------------------------------------------------
# What CI runs
# ----------------------------------------------------------------------------
test: measure-tests signoff

measure-tests:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# ----------------------------------------------------------------------------
# Preamplifier layout, drawn by batch Magic into build/layout
# ----------------------------------------------------------------------------
MAGICRC    ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

layout:
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/lia_preamp.tcl > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@test -s build/layout/lia_preamp.gds || { tail -20 build/layout/magic.log; exit 1; }

layout-picture: layout
	$(PYTHON_EXE) layout/render.py build/layout/lia_preamp.gds doc/lia_preamp_layout.png

# ----------------------------------------------------------------------------
# Locked limits, copied from the shared lock beside the work tree
# ----------------------------------------------------------------------------
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
