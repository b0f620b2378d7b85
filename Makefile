# lagoon-steer

SIGNOFF_CONFIG ?= signoff/steer.toml
CORNER ?= tt
BENCH ?= function
PYTHON ?= python3
PYTHON_EXE ?= python3
DRAWN = unit_array switch_driver cascode_bias
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test unit signoff sim convergence crossings gds extracted picture flow cosim seq-cosim calibrate-all sine clean FORCE

# tests, then the whole sign-off
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/ run whole, even when one fails
signoff: extracted cosim
	status=0; \
	for config in $(SIGNOFF_CONFIG) $(filter-out $(SIGNOFF_CONFIG),$(CONFIGS)); do \
		signoff run $$config || status=1; \
	done; \
	exit $$status

# one bench at one corner, while designing
sim:
	signoff sim $(SIGNOFF_CONFIG) $(BENCH) --corner $(CORNER)

# reltol halved on the settling, compliance and sense benches, at CORNER
convergence:
	$(PYTHON) benches/convergence.py --corner $(CORNER) settling compliance sense

# the three drawn blocks, the source array's extraction with each segment merged, and their pictures
gds:
	for block in $(DRAWN); do $(PYTHON_EXE) layout/$$block.py build/gds/$$block.gds || exit 1; done

extracted: gds
	signoff extract -D merged= signoff/array.toml unit_array
	$(PYTHON) layout/merge_extraction.py build/extracted/unit_array.spice build/extracted/unit_array_merged.spice

picture: gds
	$(PYTHON_EXE) layout/render.py build/gds/unit_array.gds doc/unit_array.png
	$(PYTHON_EXE) layout/render.py build/gds/switch_driver.gds doc/switch_driver.png 1500x330
	$(PYTHON_EXE) layout/render.py build/gds/cascode_bias.gds doc/cascode_bias.png 1200x640

# each block's shortest bench at the crossings beyond the sign-off corners, two at a time
# The cal_sense benches run last, in a run of their own.
CROSSINGS ?= ss_hot_low,ff_hot_low,ss_cold_rc_low,ff_hot_rc_high,tt_cold,tt_hot

crossings:
	signoff sim benches/crossings.toml mirror_block cascode_headroom_block stability park switch_transition function --corner $(CROSSINGS) -j 2 --out build/signoff/crossings
	signoff sim benches/crossings.toml sense_block comparator_block --corner $(CROSSINGS) -j 2 --out build/signoff/crossings_sense

# Verilated steer_cal for d_cosim, and the walking-one module that checks its pins
# The bench's model waits COSIM_WAIT cycles after reset; the RTL's own default stays 32.
COSIM_WAIT ?= 16
STEER_CAL ?= rtl/steer_cal.sv
COSIM = build/cosim

cosim: $(COSIM)/steer_cal.so $(COSIM)/walk.so seq-cosim

$(COSIM)/steer_cal.wait: FORCE
	mkdir -p $(COSIM)
	echo $(COSIM_WAIT) | cmp -s - $@ || echo $(COSIM_WAIT) > $@

$(COSIM)/steer_cal.so: rtl/steer_cal_cosim.sv $(STEER_CAL) $(COSIM)/steer_cal.wait
	rm -rf $(COSIM)/steer_cal && mkdir -p $(COSIM)/steer_cal
	cd $(COSIM)/steer_cal && ngspice vlnggen -- -Wno-fatal -GWAIT_CYCLES=$(COSIM_WAIT) --top-module steer_cal_cosim \
		$(abspath rtl/steer_cal_cosim.sv) $(abspath $(STEER_CAL)) > build.log 2>&1
	test -f $(COSIM)/steer_cal/.so || { tail -30 $(COSIM)/steer_cal/build.log; exit 1; }
	cp $(COSIM)/steer_cal/_obj_dir/Vlng.h $(COSIM)/steer_cal.h
	cp $(COSIM)/steer_cal/.so $@

$(COSIM)/walk.so: benches/cosim/walk.sv
	rm -rf $(COSIM)/walk && mkdir -p $(COSIM)/walk
	cd $(COSIM)/walk && ngspice vlnggen -- --top-module walk $(abspath benches/cosim/walk.sv) > build.log 2>&1
	test -f $(COSIM)/walk/.so || { tail -30 $(COSIM)/walk/build.log; exit 1; }
	cp $(COSIM)/walk/_obj_dir/Vlng.h $(COSIM)/walk.h
	cp $(COSIM)/walk/.so $@

# Verilated sine_seq at one frequency word, and its own walking-one module
# FREQ 1703936 is 13 x 2^17, a 1.015625 MHz sine at 10 MS/s.
SEQ_FREQ ?= 1703936
SEQ_AMP ?= 0
SEQ_PARK ?= 510

seq-cosim: $(COSIM)/sine_seq.so $(COSIM)/walk_seq.so

$(COSIM)/sine_seq.params: FORCE
	mkdir -p $(COSIM)
	echo "freq=$(SEQ_FREQ) amp=$(SEQ_AMP) park=$(SEQ_PARK)" | cmp -s - $@ || echo "freq=$(SEQ_FREQ) amp=$(SEQ_AMP) park=$(SEQ_PARK)" > $@

$(COSIM)/sine_seq.so: rtl/sine_seq_cosim.sv rtl/sine_seq.sv rtl/sine_seq_table.sv $(COSIM)/sine_seq.params
	rm -rf $(COSIM)/sine_seq && mkdir -p $(COSIM)/sine_seq
	cd $(COSIM)/sine_seq && ngspice vlnggen -- -Wno-fatal -GFREQ=$(SEQ_FREQ) -GAMP=$(SEQ_AMP) -GD=$(SEQ_PARK) \
		--top-module sine_seq_cosim $(abspath rtl/sine_seq_cosim.sv) $(abspath rtl/sine_seq.sv) \
		$(abspath rtl/sine_seq_table.sv) > build.log 2>&1
	test -f $(COSIM)/sine_seq/.so || { tail -30 $(COSIM)/sine_seq/build.log; exit 1; }
	cp $(COSIM)/sine_seq/_obj_dir/Vlng.h $(COSIM)/sine_seq.h
	cp $(COSIM)/sine_seq/.so $@

$(COSIM)/walk_seq.so: benches/cosim/walk_seq.sv
	rm -rf $(COSIM)/walk_seq && mkdir -p $(COSIM)/walk_seq
	cd $(COSIM)/walk_seq && ngspice vlnggen -- --top-module walk_seq $(abspath benches/cosim/walk_seq.sv) > build.log 2>&1
	test -f $(COSIM)/walk_seq/.so || { tail -30 $(COSIM)/walk_seq/build.log; exit 1; }
	cp $(COSIM)/walk_seq/_obj_dir/Vlng.h $(COSIM)/walk_seq.h
	cp $(COSIM)/walk_seq/.so $@

# every MSB unit's calibration at tt, mismatch samples 1 and 2, outside CI (doc/calibration.rst)
calibrate-all: extracted cosim
	CALIBRATE_UNITS=7 signoff sim $(SIGNOFF_CONFIG) calibration --corner tt --samples 2 --out build/calibrate-all

# the sine at 50 kHz, 234.4 kHz and 1.016 MHz through the whole circuit, three runs at a time, outside CI (doc/sine.rst)
# CORNER given on the command line picks the corners, for example CORNER=tt or CORNER=ss_cold,ff_hot.
comma := ,
SINE_CORNERS = $(if $(filter command line environment,$(origin CORNER)),$(CORNER),tt$(comma)ss_cold$(comma)ff_hot)
# SOURCE=sequencer plays the 1.016 MHz period from the co-simulated sine_seq instead of the bench's own codes.
SOURCE ?= bench
SINE_RECORDS = $(if $(filter sequencer,$(SOURCE)),sine_1m_sequencer,sine sine_234k sine_1m)
SINE_PREREQUISITES = extracted $(if $(filter sequencer,$(SOURCE)),seq-cosim)
SINE_JOBS ?= 3

sine: $(SINE_PREREQUISITES)
	signoff sim benches/sine.toml $(SINE_RECORDS) --corner $(SINE_CORNERS) -j $(SINE_JOBS) \
		--out build/sine/$(subst $(comma),_,$(SINE_CORNERS))$(if $(filter sequencer,$(SOURCE)),_sequencer)

clean:
	rm -rf build

# steer_cal through the stock OpenROAD flow on one thread, in FLOW_WORK
FLOW_WORK ?= build/flow

flow:
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(abspath $(FLOW_WORK)) NUM_CORES=1 finish drc
