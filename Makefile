# quaspad: the channel counting photons at typical (make), and CI (make test)

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all count test unit layout signoff pending crossings countrate flow datasheet plots layout-plot clean

all: count

# main job: the whole channel at the typical corner, nominal only (CI runs the
# mismatch samples). The three benches run side by side, each in its own run
# folder, and every one must finish for the job to pass.
COUNT_BENCHES := counting deadtime quench

count: layout
	@mkdir -p build
	@pids=""; for bench in $(COUNT_BENCHES); do \
	  signoff sim signoff/quaspad.toml $$bench --corner tt --samples 0 > build/count_$$bench.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for bench in $(COUNT_BENCHES); do echo "== $$bench"; grep -E "^($$bench |row |Not a sign-off)" build/count_$$bench.log || { tail -5 build/count_$$bench.log; status=1; }; done; \
	exit $$status

test: unit layout signoff pending

unit:
	$(PYTHON) -m pytest -q tests

# Magic in batch: each block in a folder of its own, because Magic saves .mag
# files where it runs, then the top cell from the blocks' GDS. A script error
# leaves Magic at its prompt, so stdin is closed and every GDS is checked.
BLOCKS := load pullup reset sense shifter control timer
MAGIC := timeout 600 magic -dnull -noconsole -rcfile $(MAGIC_RC)

layout:
	@test -f "$(MAGIC_RC)" || { echo "missing kit: $(MAGIC_RC)"; exit 1; }
	rm -rf build/layout && mkdir -p build/layout
	@for block in $(BLOCKS); do \
	  mkdir -p build/layout/$$block && cd build/layout/$$block && \
	  printf 'source ../../../layout/quaspad_%s.tcl\nquit -noprompt\n' $$block > run.tcl && \
	  { $(MAGIC) run.tcl < /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }; } && \
	  { ! grep -i "error" magic.log || exit 1; } && \
	  test -s quaspad_$$block.gds && mv quaspad_$$block.gds .. && cd ../../.. || { echo "quaspad_$$block was not drawn"; exit 1; }; \
	done
	cd build/layout && $(MAGIC) ../../layout/quaspad_channel.tcl < /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@! grep -i "error" build/layout/magic.log || exit 1
	@test -s build/layout/quaspad_channel.gds || { echo "build/layout/quaspad_channel.gds was not written"; tail -20 build/layout/magic.log; exit 1; }

# SIGNOFF OPEN and PASS exit 0, FAIL and ERROR do not
signoff:
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# outside CI: every block bench and channel row at the crossings, and the
# dead time's mismatch at its extreme corners, into doc/crossings.md
crossings:
	$(PYTHON) bench/crossings.py

# outside CI: the count-rate curve from the model at typical, with a few
# transistor points, into doc/countrate.csv and doc/countrate.md
countrate:
	signoff sim bench/countrate.toml countrate --corner tt

# the counter through the stock OpenROAD flow into build/flow, as the flow bench runs it
flow:
	bash flow/run.sh

# Datasheet tables and plots from one sign-off run, for example after CI:
#   make datasheet plots RUN="CI run of 2026-12-24" REVISION=abc1234
# The figures come from each configuration's spec/values.csv, so RUN and
# REVISION must name the run that left them there.
VALUES_MODELS ?= build/signoff/quaspad/spec/values.csv
VALUES_CHANNEL ?= build/signoff/quaspad_channel/spec/values.csv

datasheet:
	@test -n "$(RUN)" && test -n "$(REVISION)" || { echo "datasheet: give RUN and REVISION of the sign-off run"; exit 1; }
	$(PYTHON) doc/datasheet_tables.py --run "$(RUN)" --revision "$(REVISION)" \
	  --values signoff/quaspad.toml $(VALUES_MODELS) \
	  --values signoff/quaspad_channel.toml $(VALUES_CHANNEL)

# photon at tt simulated afresh, dead times from the run, count rate from doc/countrate.csv
plots:
	@test -n "$(RUN)" || { echo "plots: give RUN, the sign-off run that left $(VALUES_MODELS)"; exit 1; }
	$(PYTHON) doc/plots.py --values $(VALUES_MODELS) --run "$(RUN)"

# KLayout's Python, because python3 has no klayout module
layout-plot:
	@test -n "$(PYTHON_EXE)" || { echo "layout-plot: PYTHON_EXE (Python with the klayout module) is not set"; exit 1; }
	$(PYTHON_EXE) doc/layout_plot.py

clean:
	rm -rf build
