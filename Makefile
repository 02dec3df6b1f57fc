PYTHON ?= python3
IVERILOG ?= iverilog

all: build/unapa28_seq.vvp

build/unapa28_seq.vvp: rtl/unapa28_seq.sv
	mkdir -p build
	$(IVERILOG) -g2012 -Wall -s unapa28_seq_cosim -o $@ $<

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

.PHONY: all loadpull test check clean
