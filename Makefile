SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test unit signoff response pending clean

all: rtl

-include rtl/rtl.mk

# the test command: own unit tests, then every sign-off configuration
test: rtl unit signoff

unit:
	tclsh tests/run.tcl

signoff:
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# typical-corner response at the three channel settings
response:
	$(SIGNOFF) sim signoff/lpf.toml channels --corner tt --samples 0 | grep -E '^channels tt' | tr ',' '\n' | grep -E 'fc_|vctrl_'

pending:
	@cat signoff/pending

clean:
	rm -rf build
