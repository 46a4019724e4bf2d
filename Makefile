SHELL := /bin/bash
SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all test unit signoff layout layout-png response recovery crossings pending clean

all: rtl

-include rtl/rtl.mk

# the test command: own unit tests, then every sign-off configuration
test: rtl unit signoff

unit:
	tclsh tests/run.tcl

signoff: layout
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# magic exits 0 after a script error, so the written views are the check
layout:
	rm -rf build/layout
	$(MAGIC) layout/integ_c3.tcl < /dev/null
	test -f build/layout/integ_c3.mag && test -f build/layout/integ_c3.gds

layout-png: layout
	klayout -b -r doc/layout_png.py

# typical-corner response at the three channel settings
response:
	$(SIGNOFF) sim signoff/lpf.toml channels --corner tt --samples 0 | grep -E '^channels tt' | tr ',' '\n' | grep -E 'fc_|vctrl_'

# benches outside ci, on a copy of the sign-off configuration with their entries added
build/outside.toml: signoff/lpf.toml benches/outside.toml
	mkdir -p build
	cat signoff/lpf.toml benches/outside.toml > $@

recovery: build/outside.toml layout
	$(SIGNOFF) sim build/outside.toml recovery --corner tt --samples 0

# each block's shortest bench at the crossings, three corners at a time
CROSSINGS := ff_hot_lv ss_hot_pb ff_cold_pw
CROSSING_BENCHES := tune integ startup loops

crossings: build/outside.toml layout
	@status=0; for bench in $(CROSSING_BENCHES); do \
	    for corner in $(CROSSINGS); do \
	        $(SIGNOFF) sim build/outside.toml $$bench --corner $$corner --samples 0 \
	            --out build/crossings/$$bench.$$corner > build/crossings.$$bench.$$corner.log 2>&1 & \
	    done; \
	    for job in $(CROSSINGS); do wait -n || status=1; done; \
	    cat $(foreach corner,$(CROSSINGS),build/crossings.$$bench.$(corner).log) | grep -E '^row|^[a-z]+ [a-z_]+:'; \
	done; exit $$status

pending:
	@cat signoff/pending

clean:
	rm -rf build
