PYTHON ?= python3
IVERILOG ?= iverilog
VVP ?= vvp
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

DRAWN = pa_bias trx_switch pa_output
PASSIVES = xfmr_in xfmr_is balun_out lambda4 ct_feed le_line
KIT_DRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py

all: build/unapa28_seq.vvp gds build/mos_nets.spice

build/unapa28_seq.vvp: rtl/unapa28_seq.sv
	mkdir -p build
	$(IVERILOG) -g2012 -Wall -s unapa28_seq_cosim -o $@ $<

# lv MOS nets that the benches save, from the present cells
build/mos_nets.spice: benches/mos_nets.py $(wildcard cells/*.spice benches/*.sp)
	mkdir -p build
	$(PYTHON) benches/mos_nets.py --write $@

# Sequencer testbench, built in signoff's run folder when there is one so that no two
# runs share a file. The run fails only if it does not print both figures.
SEQ_TB_DIR = $(or $(SIGNOFF_DIR),build/seq_tb)

seq-tb:
	mkdir -p $(SEQ_TB_DIR)
	$(IVERILOG) -g2012 -Wall -s unapa28_seq_tb -o $(SEQ_TB_DIR)/unapa28_seq_tb.vvp benches/unapa28_seq_tb.sv rtl/unapa28_seq.sv
	$(VVP) -n $(SEQ_TB_DIR)/unapa28_seq_tb.vvp > $(SEQ_TB_DIR)/seq_tb.log; status=$$?; cat $(SEQ_TB_DIR)/seq_tb.log; exit $$status
	tail -n 2 $(SEQ_TB_DIR)/seq_tb.log | tr '\n' ' ' | grep -Eq '^failures = [0-9]+ x_after_reset = [0-9]+ $$' \
	  || { echo "seq-tb: the bench did not print both figures" >&2; exit 1; }

# LAYOUT

gds: $(DRAWN:%=build/gds/%.gds) $(PASSIVES:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/draw.py
	$(KLAYOUT) -zz -r $<

# The kit's deck on one thread, density aside
DRC_CELLS ?= $(DRAWN) $(PASSIVES)
drc: gds
	set -e; for cell in $(DRC_CELLS); do \
	  rm -rf build/drc/$$cell; mkdir -p build/drc/$$cell; \
	  $(PYTHON) $(KIT_DRC) --path=build/gds/$$cell.gds --mp=1 --density_thr=1 --no_density --run_dir=build/drc/$$cell > build/drc/$$cell.log 2>&1; \
	  grep -q "No DRC violations" build/drc/$$cell.log || { grep "error(s)" build/drc/$$cell.log | grep -v " 0 error"; echo "$$cell: DRC failed, see build/drc/$$cell.log"; exit 1; }; \
	  echo "$$cell: DRC clean"; done

plots: gds
	$(KLAYOUT) -zz -r layout/plot.py -rd cells="$(DRAWN) $(PASSIVES)"

loadpull:
	$(PYTHON) benches/loadpull.py

# Lumped passives at 27 C: every table row must come out, or the target fails
passives:
	mkdir -p build/passives
	cd benches && ngspice -b passives.sp > ../build/passives/passives.log 2>&1
	grep -A9 '^part winding' build/passives/passives.log > build/passives/table.txt
	test $$(grep -c ' [0-9.e+-]\+ [0-9.e+-]\+ [0-9.e+-]\+$$' build/passives/table.txt) -eq 9
	( echo '# written by make passives (ngspice -b benches/passives.sp, 27 C)'; cat build/passives/table.txt ) > runs/passives.txt

# Trip points with nominal devices, no mismatch
TRIP_CORNERS ?= tt ss_hot ss_cold ff_cold
trip-nominal: all
	mkdir -p build/trip_nominal
	echo '# written by make trip-nominal (signoff sim signoff/unapa28.toml trip --corner CORNER --samples 0)' > build/trip_nominal/all.txt
	set -e; for corner in $(TRIP_CORNERS); do \
	  signoff sim signoff/unapa28.toml trip --corner $$corner --samples 0 > build/trip_nominal/$$corner.log; \
	  grep -q '^err_pct = ' build/signoff/unapa28.sim.trip/spec/trip/$$corner/post.log; \
	  ( echo; echo "[$$corner]"; cat build/signoff/unapa28.sim.trip/spec/trip/$$corner/post.log ) >> build/trip_nominal/all.txt; \
	done
	cp build/trip_nominal/all.txt runs/trip_nominal.txt

# Shortest bench of each block at corners that the locked ones do not cross
crossed: all
	$(PYTHON) benches/crossed.py

crossed-trip: all
	$(PYTHON) benches/crossed.py --trip

# Device peaks above the top drive, at every corner
overdrive: all
	$(PYTHON) benches/overdrive.py

# Device peaks at the top drive into 50 ohm and a 3:1 load at four phases, ff_cold
ruggedness: all
	$(PYTHON) benches/ruggedness.py

# amam and the power bench's figures with le_line 30 pH above and below its fitted value, at tt and ss_hot
le-margin: all
	$(PYTHON) benches/le_margin.py

.PHONY: le-margin

# Whether the output network's modelled returns reach the collectors and emitters
returns:
	$(PYTHON) benches/returns.py --table runs/returns.txt

# TX and RX S-parameters of every corner for users
CORNERS ?= tt ss_hot ss_cold ff_cold
touchstone: all
	mkdir -p build/touchstone
	set -e; for corner in $(CORNERS); do for mode in tx rx; do \
	  signoff sim signoff/unapa28.toml sp_$$mode --corner $$corner --out build/touchstone/run_$${mode}_$$corner > build/touchstone.log 2>&1 \
	    || { echo "sp_$$mode at $$corner failed, see build/touchstone.log"; exit 1; }; \
	  cp build/touchstone/run_$${mode}_$$corner/spec/sp_$$mode/$$corner/sp_$$mode.ts build/touchstone/unapa28_$${mode}_$$corner.ts; \
	done; done
	ls build/touchstone/*.ts

# Curves and characteristics of doc/datasheet.rst from a full run
RUN ?= build/signoff/unapa28
datasheet:
	test -n "$(COMMIT)" || { echo "give the run's commit: make datasheet COMMIT=..."; exit 1; }
	$(PYTHON) doc/datasheet.py $(RUN) $(COMMIT)

# EM MODELS OF THE PASSIVES
# Outside CI. One EM run at a time, up to 17 GB; EMerge compiles for about ten minutes
# on its first run and writes caches under HOME, which is kept in build/em.

EM_VENV = build/emvenv
EM_PYTHON = $(EM_VENV)/bin/python
EM_HOME = $(CURDIR)/build/em/home

$(EM_PYTHON): requirements-em.txt
	python3 -m venv $(EM_VENV)
	$(EM_PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements-em.txt

em: gds build/gds/em_turn.gds $(EM_PYTHON)
	mkdir -p $(EM_HOME)
	HOME=$(EM_HOME) XDG_CACHE_HOME=$(EM_HOME)/cache MPLCONFIGDIR=$(EM_HOME)/matplotlib \
	  $(PYTHON) em/flow.py --python $(EM_PYTHON) --out build/em
	cp build/em/flow.txt runs/em_flow.txt
	cp build/em/flow.csv runs/em_passives.csv

# Fitted models of the EM results, checked against their drawings by make test. Every
# passive is tried and recorded; any that fails its judgement fails the target.
fit:
	mkdir -p passives/fitted build/em
	status=0; for cell in $(PASSIVES); do \
	  echo "== $$cell"; $(PYTHON) em/fit.py $$cell --touchstone "$$(ls build/em/$$cell.s[0-9]p)" \
	    --out passives/fitted/$$cell.spice || status=1; \
	done > build/em/fit.txt 2>&1; \
	( echo "# written by make fit"; cat build/em/fit.txt ) > runs/em_fit.txt; cat runs/em_fit.txt; exit $$status

# SEQUENCER FLOW

# unapa28_seq through ORFS in build/flow (or SIGNOFF_DIR), then sign-off timing and the kit's DRC
seq-flow:
	flow/run_flow.sh

seq-flow-plot:
	$(KLAYOUT) -zz -r flow/plot_layout.py

test: all
	$(PYTHON) -m pytest -q tests
	$(PYTHON) em/digest.py check passives/*.spice $(wildcard passives/fitted/*.spice)

# Every configuration in signoff/ but the locked limits files
check: test
	set -e; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do signoff run $$config; done
	$(PYTHON) benches/cpu_time.py build/signoff/unapa28

clean:
	rm -rf build

.PHONY: all seq-tb gds drc plots loadpull passives trip-nominal crossed crossed-trip overdrive ruggedness returns touchstone datasheet seq-flow seq-flow-plot em fit test check clean
