PYTHON ?= python3
IVERILOG ?= iverilog

all: build/unapa28_seq.vvp

build/unapa28_seq.vvp: rtl/unapa28_seq.sv
	mkdir -p build
	$(IVERILOG) -g2012 -Wall -s unapa28_seq_cosim -o $@ $<

loadpull:
	$(PYTHON) benches/loadpull.py

# Lumped passives at 27 C: every table row must come out, or the target fails
passives:
	mkdir -p build/passives
	cd benches && ngspice -b passives.sp > ../build/passives/passives.log 2>&1
	grep -A8 '^part winding' build/passives/passives.log > build/passives/table.txt
	test $$(grep -c ' [0-9.e+-]\+ [0-9.e+-]\+ [0-9.e+-]\+$$' build/passives/table.txt) -eq 8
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

test: all
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/ but the locked limits files
check: test
	set -e; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do signoff run $$config; done
	$(PYTHON) benches/cpu_time.py build/signoff/unapa28

clean:
	rm -rf build

.PHONY: all loadpull passives trip-nominal test check clean
