# wellsleep retention SRAM macro

SHELL := /bin/bash
PYTHON ?= python3
IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := tt_1p20V_25C

.PHONY: all build function picture check test test-ctrl test-snm test-host test-macro test-window test-startup test-hold test-times test-sleep-choice test-write-margin sweeps clean

all: function

# controller synthesis check, the Icarus models that the benches load and the drawn array
build: build/ctrl/synth.log build/host/wellsleep_host.vvp build/gds/array.gds

build/ctrl/synth.log: rtl/wellsleep_ctrl.sv
	@mkdir -p $(@D)
	$(YOSYS) -q -l $@ -p "read_slang $<; synth -top wellsleep_ctrl; check -assert; stat"

# the host that the function, read, wake and power decks load through d_cosim
build/host/wellsleep_host.vvp: rtl/wellsleep_ctrl.sv benches/host/wellsleep_host.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $^

# the kit's PCells load only in the Python that has the klayout module
build/gds/array.gds: layout/array.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) $< $@

# pictures of the drawn array for the docs, rewrites doc/array.png and doc/array_cells.png
picture: build/gds/array.gds
	$(PYTHON_EXE) layout/picture.py $<

# main function bench at the typical corner
function: build
	signoff sim signoff/wellsleep.toml function --corner $(TYPICAL)

# project tests, then every configuration in signoff/
check: build test
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: test-ctrl test-snm test-host test-macro test-window test-startup test-hold test-times test-sleep-choice test-write-margin

test-ctrl: build/ctrl/wellsleep_ctrl_tb.log build/ctrl/wellsleep_ctrl_reset_tb.log

# A bench passes only when it reaches its figure line and reports zero.
build/ctrl/wellsleep_ctrl_tb.log: rtl/wellsleep_ctrl.sv tests/ctrl/wellsleep_ctrl_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o build/ctrl/wellsleep_ctrl_tb.vvp $^
	$(VVP) -n build/ctrl/wellsleep_ctrl_tb.vvp > $@.tmp
	@cat $@.tmp
	@grep -qx "failures = 0" $@.tmp
	@mv $@.tmp $@

build/ctrl/wellsleep_ctrl_reset_tb.log: rtl/wellsleep_ctrl.sv tests/ctrl/wellsleep_ctrl_reset_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o build/ctrl/wellsleep_ctrl_reset_tb.vvp $^
	$(VVP) -n build/ctrl/wellsleep_ctrl_reset_tb.vvp > $@.tmp
	@cat $@.tmp
	@grep -qx "unknown_outputs = 0" $@.tmp
	@mv $@.tmp $@

test-snm:
	$(PYTHON) -m unittest discover -s tests/snm -v

# each host sequence against a behavioural macro, sound and with a lost bit or word
HOST_RUNS := +function +read +wake +power "+function +flip" "+function +lose" "+read +flip" \
	"+wake +flip" "+power +flip"

test-host: build/host/wellsleep_host_tb.vvp
	@for run in $(HOST_RUNS); do \
	  echo "host $$run"; \
	  $(VVP) -n $< $$run > build/host/host_tb.log; \
	  grep -e FAIL -e "failures =" build/host/host_tb.log; \
	  grep -qx "failures = 0" build/host/host_tb.log || exit 1; \
	done

build/host/wellsleep_host_tb.vvp: rtl/wellsleep_ctrl.sv benches/host/wellsleep_host.sv tests/host/wellsleep_host_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $^

test-macro:
	$(PYTHON) -m unittest discover -s tests/macro -v

test-window:
	$(PYTHON) -m unittest discover -s tests/window -v

test-sleep-choice:
	$(PYTHON) -m unittest discover -s tests/sleep_choice -v

test-write-margin:
	$(PYTHON) -m unittest discover -s tests/write_margin -v

test-hold:
	$(PYTHON) -m unittest discover -s tests/hold -v

test-startup:
	$(PYTHON) -m unittest discover -s tests/startup -v

test-times:
	$(PYTHON) -m unittest discover -s tests/times -v

# Retention window of the bit cell at every corner, about 8 minutes of ngspice
# CPU on two cores. Rewrites doc/window.csv and doc/window.png. Then the cell's
# leakage under N-sleep and P-sleep and the generator's headroom, about half a
# minute, into doc/sleep_choice.csv and doc/headroom.csv. Last the cell's
# write margin, under a minute, into doc/write_margin.csv.
sweeps:
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) sweeps/window.py
	$(PYTHON) sweeps/sleep_choice.py
	$(PYTHON) sweeps/write_margin.py

.PHONY: test-records crossings mismatch
test: test-records

test-records:
	$(PYTHON) -m unittest discover -s tests/records -v

# Recorded campaigns outside CI. RECORDS holds the runs and JOBS is the number
# of concurrent ngspice runs. A campaign can be narrowed on the command line to
# try it, for example make crossings CROSSING_POINTS=ff_1p32V_70C:vdd=1.08
# CROSSING_BENCHES=startup CROSSINGS_DOC=build/crossings.md. A failed run is
# recorded and then fails the rule. Each signoff call keeps its own folder and
# stamp, and a rule replaces only the calls that it makes, so a document can
# gather the runs of separate make calls into one RECORDS folder.
RECORDS ?= build/records
JOBS ?= 3

# Function, hold and startup at the crossings of the supply and temperature
# ranges that no corner covers, each a corner with one of the two moved. About
# 30 minutes of ngspice CPU a point.
CROSSING_POINTS := ff_1p32V_70C:vdd=1.08 ss_1p08V_0C:vdd=1.32 ss_1p08V_0C:temp=70 \
	ff_1p32V_70C:temp=0 sf_1p08V_0C:vdd=1.32 fs_1p08V_70C:vdd=1.32
CROSSING_BENCHES := function hold startup
CROSSINGS_DOC := doc/crossings.md

crossings: build
	@benches="$(CROSSING_BENCHES)"; for point in $(CROSSING_POINTS); do \
	  corner=$${point%%:*}; at=$${point#*:}; name=$$corner-$${at/=/-}-$${benches// /-}; \
	  call=$(RECORDS)/crossings/$$name; rm -rf $$call $$call.log $$call.rc $$call.stamp; \
	  $(PYTHON) sweeps/records.py stamp $(RECORDS)/crossings "make crossings $(MAKEOVERRIDES)" $$name || exit 2; \
	  echo "signoff sim $(CROSSING_BENCHES) at $$corner, $$at"; \
	  signoff sim signoff/wellsleep.toml $(CROSSING_BENCHES) --corner $$corner --at $$at -j $(JOBS) \
	    --out $$call > $$call.log 2>&1; \
	  echo $$? > $$call.rc; \
	done
	$(PYTHON) sweeps/records.py crossings $(RECORDS)/crossings $(CROSSINGS_DOC)

# Mismatch samples for the datasheet and the read at sf: sleep with 30 samples
# at ff, startup with 30 at ff and sf, read with 10 at sf. About 3 hours of
# ngspice CPU. SAMPLES overrides every row's count.
MISMATCH_RUNS := sleep:ff_1p32V_70C startup:ff_1p32V_70C,sf_1p08V_0C read:sf_1p08V_0C
MISMATCH_DOC := doc/mismatch.md
SAMPLES ?=

mismatch: build
	@for run in $(MISMATCH_RUNS); do \
	  bench=$${run%%:*}; corners=$${run#*:}; name=$$bench-$${corners//,/-}; \
	  call=$(RECORDS)/mismatch/$$name; rm -rf $$call $$call.log $$call.rc $$call.stamp; \
	  $(PYTHON) sweeps/records.py stamp $(RECORDS)/mismatch "make mismatch $(MAKEOVERRIDES)" $$name || exit 2; \
	  echo "signoff sim $$bench at $$corners"; \
	  signoff sim sweeps/mismatch.toml $$bench --corner $$corners -j $(JOBS) \
	    $(if $(SAMPLES),--samples $(SAMPLES)) --out $$call > $$call.log 2>&1; \
	  echo $$? > $$call.rc; \
	done
	$(PYTHON) sweeps/records.py mismatch $(RECORDS)/mismatch $(MISMATCH_DOC)

clean:
	rm -rf build spec
