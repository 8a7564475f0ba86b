# Tobline: 256-bit 8T SRAM line-buffer macro, SKY130.
#   make        the benches at typical (tt) and the table of results
#   make test   the whole sign-off (`signoff run`), the project's own checks, and the open list
# Needs: signoff (the sign-off command), ngspice, python3, and the sky130A kit under PDK_ROOT.

PDK ?= sky130A
CONFIG := signoff/tobline.toml
TT_BENCHES := checkerboard inverse write_energy energy_vs_writeback half_select write_margin powerup \
              read_access leakage power model_read_access sequencer_tb sequencer_flow
PYTHON ?= python3
# the drawn core's script needs the klayout module (in $PYTHON_EXE on this machine)
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
# the drawn blocks, each an analog configuration of its own (DRC, LVS, extraction, one row)
DRAWN := signoff/tobline_bitcell.toml signoff/tobline_lsbd.toml signoff/tobline_core.toml
# Workers for the sign-off: one a core, as many as memory holds. Every deck of the sign-off
# holds one macro at a time (about 2.5 GiB in ngspice with the kit's continuous models; the
# bench energy_vs_writeback runs its two macros one after the other), and the pattern decks,
# which add the sequencer's gates, 3.0 GiB; so one worker per 3.2 GiB: 7 on this machine's
# 23.5 GiB. The first release's two-macro decks (5.3 GB) had runs killed for memory with 8
# workers (doc/failures.md, F8), and so did eight pattern decks with the sequencer's routed
# gates (3.4 GiB each) beside other runs; no deck of the sign-off holds two macros now.
JOBS ?= $(shell $(PYTHON) -c "import os; m = os.sysconf('SC_PAGE_SIZE') * os.sysconf('SC_PHYS_PAGES') / 2**30; print(max(1, min(len(os.sched_getaffinity(0)), int(m // 3.2))))")

.PHONY: all tt test kit tools gds generated check-generated check-kit check-seq-spice signoff pending plots clean

all: tt

kit:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set; point it at the folder that holds sky130A" >&2; exit 2; }
	@test "$(PDK)" = "sky130A" || { echo "error: kit '$(PDK)' is not supported; Tobline is designed on sky130A" >&2; exit 2; }
	@test -f "$(PDK_ROOT)/$(PDK)/libs.tech/combined/sky130.lib.spice" || { echo "error: kit '$(PDK)' is not under PDK_ROOT=$(PDK_ROOT)" >&2; exit 2; }

tools:
	@for t in signoff ngspice iverilog vvp yosys openroad $(PYTHON); do command -v $$t >/dev/null || { echo "error: $$t is not on PATH" >&2; exit 2; }; done

# The drawn core (bitcell, LSBD slice, 16 x 16 core) from its script, into build/gds only.
gds:
	@$(KLAYOUT_PYTHON) -c "import klayout.db" 2>/dev/null || { echo "error: $(KLAYOUT_PYTHON) has no klayout module; set PYTHON_EXE to a python that has it (pip install klayout)" >&2; exit 2; }
	$(KLAYOUT_PYTHON) layout/tobline_core.py

# The levels above the leaves and the bench decks are generated and committed; this remakes them.
generated:
	$(PYTHON) tools/gen_levels.py
	$(PYTHON) tools/gen_benches.py
	$(PYTHON) tools/gen_energy.py
	$(PYTHON) tools/gen_rw.py
	$(PYTHON) tools/gen_leakage.py
	$(PYTHON) tools/gen_powerup.py
	$(PYTHON) tools/half_step.py

# Fails when a committed generated file differs from what its generator writes now.
check-generated: generated
	@git diff --exit-code -- spice/top benches || { echo "error: generated files were stale (see the diff above)" >&2; exit 1; }

# A kit that is not there must stop the build with a clear error.
check-kit:
	@out=$$($(MAKE) -s kit PDK=nokit 2>&1); rc=$$?; \
	  if [ $$rc -ne 0 ] && echo "$$out" | grep -q "kit 'nokit'"; then echo "check-kit: PDK=nokit stops with: $$out"; \
	  else echo "check-kit: PDK=nokit did not stop with a clear error (rc=$$rc): $$out" >&2; exit 1; fi
	@out=$$(env -u PDK_ROOT $(MAKE) -s kit 2>&1); rc=$$?; \
	  if [ $$rc -ne 0 ] && echo "$$out" | grep -q "PDK_ROOT is not set"; then echo "check-kit: no PDK_ROOT stops with: $$out"; \
	  else echo "check-kit: a missing PDK_ROOT did not stop with a clear error (rc=$$rc)" >&2; exit 1; fi

tt: kit tools gds
	signoff sim $(CONFIG) $(TT_BENCHES) --corner tt -j $(JOBS) --out build/signoff/tt
	@echo "== results at tt (schematic): build/signoff/tt/spec/table.md"; cat build/signoff/tt/spec/table.md

# The verdict is signoff's last line; only SIGNOFF PASS is signed off. The open list is printed
# after it, whatever the verdict.
signoff: kit tools gds
	@echo "signoff run with $(JOBS) workers"; signoff run $(CONFIG) -j $(JOBS); rc=$$?; \
	  for c in $(DRAWN); do n=$$(basename $$c .toml); signoff run $$c -j $(JOBS) > build/$$n.log 2>&1 || rc=1; \
	    echo "$$n: $$(tail -n 1 build/$$n.log)"; done; \
	  $(MAKE) -s pending; exit $$rc

# The datasheet's curves (doc/plots.py) from a sign-off's build folder and the write-energy sweep
# (signoff sim signoff/tobline.toml write_energy --corner tt --at vdd=1.14,1.2,1.26,1.32
# --out build/sweep_we). matplotlib is installed for this target alone.
VALUES ?= build/signoff/tobline
SWEEP ?= build/sweep_we/spec/values.csv
plots:
	$(PYTHON) -m pip install -q matplotlib
	$(PYTHON) doc/plots.py $(VALUES) $(SWEEP)

pending:
	@echo "== signoff/pending: every figure not met and every part not built yet"; cat signoff/pending

# The sequencer's gate netlists (spice/top/tobline_seq_*.spice) are generated from the flow's
# netlists, which the sign-off's bench sequencer_flow rebuilds: they must agree.
check-seq-spice:
	$(PYTHON) tools/gen_seq_spice.py
	@git diff --exit-code -- spice/top/tobline_seq_gates.spice spice/top/tobline_seq_routed.spice || { echo "error: the sequencer's gate netlists differ from the flow's (see the diff above)" >&2; exit 1; }

test: kit tools check-kit check-generated signoff check-seq-spice

clean:
	rm -rf build
