SHELL := /bin/bash
SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all test unit signoff faults layout nodesets model layout-png response recovery crossings headroom osc-amplitude settle settle-step flow schematic model-fit model-thd model-two-tone model-oscillation counter-benches pending clean

all: rtl

-include rtl/rtl.mk

# the test command: own unit tests, then every sign-off configuration
test: rtl unit signoff faults

unit:
	tclsh tests/run.tcl

# signoff's spec check stops at the locked out_of_reach records and leaves the later rows
# unjudged (the tool row in signoff/pending), so its own table of the filter's rows is read too
signoff: layout nodesets model
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	tclsh tests/spec_table.tcl lpf build/signoff/lpf/spec/table.md signoff/pending signoff/lpf.limits.toml signoff/lpf.toml || status=1; \
	exit $$status

# the filter's planted faults, each on a patched copy, while signoff's own faults check cannot
# run past its stopped spec check (the tool row in signoff/pending)
FAULTS := $(shell sed -n 's/^patch = "\(.*\)"/\1/p' signoff/lpf.toml)

faults: layout nodesets model rtl
	@mkdir -p build/faults; status=0; \
	for patch in $(FAULTS); do tclsh tests/faults/check.tcl $$patch > build/faults/$$(basename $$patch .patch).log 2>&1 & done; \
	for patch in $(FAULTS); do wait -n || status=1; done; \
	cat build/faults/*.log; exit $$status

# magic exits 0 after a script error, so the written views are the check
layout:
	rm -rf build/layout
	$(MAGIC) layout/integ_c3.tcl < /dev/null
	test -f build/layout/integ_c3.mag && test -f build/layout/integ_c3.gds

# nodesets for the benches' operating points, from the schematic netlists
nodesets:
	rm -rf build/nodesets
	tclsh benches/nodesets.tcl build/nodesets lpf
	tclsh benches/nodesets.tcl build/nodesets integ
	tclsh benches/nodesets.tcl build/nodesets integ_gain
	tclsh benches/nodesets.tcl build/nodesets headroom

# the verilog-a model, loaded by every simulation through the [spice] osdi entry
model: build/model/lpf_model.osdi

build/model/lpf_model.osdi: model/lpf_model.va
	mkdir -p build/model
	openvaf model/lpf_model.va -o $@

layout-png: layout
	klayout -b -r doc/layout_png.py

# typical-corner response at the three channel settings
response: layout nodesets model
	$(SIGNOFF) sim signoff/lpf.toml channels --corner tt --samples 0 | grep -E '^channels tt' | tr ',' '\n' | grep -E 'fc_|vctrl_'

# benches outside ci, from benches/outside.toml, which adds them to the sign-off configuration
recovery: layout nodesets model
	$(SIGNOFF) sim benches/outside.toml recovery --corner tt --samples 0 --out build/recovery

# frequency of the test oscillation against its amplitude, 0.51 MHz setting, negres tail swept
osc-amplitude: layout nodesets model
	$(SIGNOFF) sim benches/outside.toml osc_amplitude --corner tt --at tail=105u,150u,200u,270u -j 3 --out build/osc_amplitude

# period of each osc_out edge after test_en rises, at the three settings
settle: layout nodesets model
	$(SIGNOFF) sim benches/outside.toml settle --corner tt,ss_cold,ss_hot,ff_cold --at setting=0,1,2 -j 3 --out build/settle

# the same after a control step from the setting above, as the testcode bench steps it
settle-step: layout nodesets model
	$(SIGNOFF) sim benches/outside.toml settle --corner tt,ss_cold,ss_hot,ff_cold --at setting=1 --at from=2 -j 3 --out build/settle_step_dect
	$(SIGNOFF) sim benches/outside.toml settle --corner tt,ss_cold,ss_hot,ff_cold --at setting=0 --at from=1 -j 3 --out build/settle_step_bt

# each block's shortest bench at the crossings, three corners at a time
CROSSINGS := ff_hot_lv ss_hot_pb ff_cold_pw
CROSSING_BENCHES := tune channels integ startup loops osc

crossings: layout nodesets model
	@status=0; mkdir -p build/crossings; for bench in $(CROSSING_BENCHES); do \
	    for corner in $(CROSSINGS); do \
	        $(SIGNOFF) sim benches/outside.toml $$bench --corner $$corner --samples 0 \
	            --out build/crossings/$$bench.$$corner > build/crossings/$$bench.$$corner.log 2>&1 & \
	    done; \
	    for job in $(CROSSINGS); do wait -n || status=1; done; \
	    cat $(foreach corner,$(CROSSINGS),build/crossings/$$bench.$(corner).log) | grep -E '^row|^[a-z_]+ [a-z_]+:'; \
	done; exit $$status

# vds over vdsat of int3's unit devices at the three settings, with the node pair at vref and offset
# by the swing that ss_hot admits at each setting; device parameters need the schematic core
HEADROOM_CORNERS := tt,ss_cold,ff_cold,ff_hot_lv

headroom: layout nodesets model
	mkdir -p build/headroom
	$(SIGNOFF) sim benches/outside.toml headroom --corner ss_hot --samples 0 --schematic --out build/headroom/ss_hot
	@at=$$(sed -n 's/^swing_\(bt\|dect\|wcdma\)_mv = \([0-9.]*\)$$/--at swing_\1=\2m/p' \
	    build/headroom/ss_hot/spec/headroom/ss_hot/post.log); \
	test $$(echo "$$at" | grep -c at) -eq 3 || { echo "no offsets in the ss_hot run's post.log"; exit 1; }; \
	echo "offsets from ss_hot:" $$at; \
	$(SIGNOFF) sim benches/outside.toml headroom --corner $(HEADROOM_CORNERS) --samples 0 --schematic \
	    $$at -j 2 --out build/headroom/corners

# the counter through the kit's stock flow into build/flow, with its slack and violations
flow:
	tclsh flow/flow.tcl

# the xschem testbench netlisted and its cutoff against the plain deck's, at tt
schematic: layout nodesets
	$(SIGNOFF) sim signoff/lpf.toml xschem --corner tt --samples 0 --out build/schematic

# long records on the model at the 2.5 mhz setting, with the parameters fitted by the model bench at tt
model-fit: layout nodesets model
	$(SIGNOFF) sim signoff/lpf.toml model --corner tt --samples 0 --out build/model_records/fit

model-thd: model-fit
	tclsh benches/model_records.tcl thd build/model_records/fit build/model_records/thd

model-two-tone: model-fit
	tclsh benches/model_records.tcl two_tone build/model_records/fit build/model_records/two_tone

model-oscillation: model-fit
	tclsh benches/model_records.tcl oscillation build/model_records/fit build/model_records/oscillation

# the counter's reset test, and its bench around the filter model, which needs the compiled model
counter-benches: layout nodesets model
	$(SIGNOFF) sim signoff/lpf.toml reset --corner tt --samples 0 --out build/reset
	$(SIGNOFF) sim signoff/lpf.toml counter --corner tt --samples 0 --out build/counter

pending:
	@cat signoff/pending

clean:
	rm -rf build
