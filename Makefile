SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test unit signoff response osc-amplitude settle pending clean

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

# frequency of the test oscillation against its amplitude, 0.51 MHz setting, negres tail swept
osc-amplitude:
	$(SIGNOFF) sim benches/sweeps.toml osc_amplitude --corner tt --at tail=70u,100u,130u,140u,200u -j 3 --out build/osc_amplitude

# period of each osc_out edge after test_en rises, 0.51 MHz setting
settle:
	$(SIGNOFF) sim benches/sweeps.toml settle --corner tt,ss_cold,ss_hot,ff_cold -j 3 --out build/settle

pending:
	@cat signoff/pending

clean:
	rm -rf build
