PYTHON ?= python3
IVERILOG ?= iverilog
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

DRAWN = pa_bias trx_switch pa_output
KIT_DRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py

all: build/unapa28_seq.vvp gds build/lvs/pa_output.spice

build/unapa28_seq.vvp: rtl/unapa28_seq.sv
	mkdir -p build
	$(IVERILOG) -g2012 -Wall -s unapa28_seq_cosim -o $@ $<

# LAYOUT

gds: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/draw.py
	$(KLAYOUT) -zz -r $<

# unapa28.toml still simulates pa_output's schematic, which keeps its wire loads until the
# extraction replaces it there. Its own LVS compares against a copy without them.
build/lvs/%.spice: cells/%.spice
	mkdir -p build/lvs
	grep -v ' cparasitic ' $< > $@

# The kit's deck on one thread, density aside
drc: gds
	set -e; for cell in $(DRAWN); do \
	  rm -rf build/drc/$$cell; mkdir -p build/drc/$$cell; \
	  $(PYTHON) $(KIT_DRC) --path=build/gds/$$cell.gds --mp=1 --density_thr=1 --no_density --run_dir=build/drc/$$cell > build/drc/$$cell.log 2>&1; \
	  grep -q "No DRC violations" build/drc/$$cell.log || { grep "error(s)" build/drc/$$cell.log | grep -v " 0 error"; echo "$$cell: DRC failed, see build/drc/$$cell.log"; exit 1; }; \
	  echo "$$cell: DRC clean"; done

plots: gds
	$(KLAYOUT) -zz -r layout/plot.py

loadpull:
	$(PYTHON) benches/loadpull.py

test: all
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/ but the locked limits files
check: test
	set -e; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do signoff run $$config; done
	$(PYTHON) benches/cpu_time.py build/signoff/unapa28

clean:
	rm -rf build

.PHONY: all gds drc plots loadpull test check clean
