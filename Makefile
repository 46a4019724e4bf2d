SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all test unit signoff layout layout-png response pending clean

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

pending:
	@cat signoff/pending

clean:
	rm -rf build
