CELLS := rccr_network sf_buffer bias combiner squarer integrator comparator
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON ?= python3
XSCHEM := xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory'
CONFIG := signoff/mullion_iq.toml
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists rtl test pytest signoff calibrate core-ac threshold plots layout layout-plot clean

all: build/python.stamp netlists rtl layout model

build/python.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

netlists: $(NETLISTS)

# xschem exits 0 on some failures, so a netlist without its .subckt is an error
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

rtl: build/rtl/sequencer_cosim.so

# The transistor benches run the sequencer as a Verilator library, because Icarus
# can't start a second analysis in one ngspice run and the loop benches need tran and ac.
# vlnggen takes its output name from the first source ending in .v.
build/rtl/sequencer_cosim.so: rtl/sequencer.sv rtl/sequencer_cosim.sv
	@rm -rf build/rtl && mkdir -p build/rtl
	cp rtl/sequencer_cosim.sv build/rtl/sequencer_cosim.v
	cp rtl/sequencer.sv build/rtl/sequencer.v
	cd build/rtl && ngspice -b -- vlnggen --default-language 1800-2017 sequencer_cosim.v sequencer.v > vlnggen.log 2>&1
	@test -f $@ || { tail -20 build/rtl/vlnggen.log; exit 1; }

# LAYOUT
# One Magic script a block. The scripts save their generator cells into build/layout, so they
# run one at a time.
LAYOUT_CELLS := iq_core combiner squarer integrator comparator bias
layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

.NOTPARALLEL: layout

# Magic keeps going after an error in a script, so a missing GDS is the failure.
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1
	@test -f $@ || { tail -20 build/layout/$*.log; exit 1; }

# The detector placed and wired from its four drawn cells. It stays out of `make` and the sign-off
# while the drawn detector misses its sign row (signoff/pending).
.PHONY: detector-layout

detector-layout: layout
	@rm -f build/layout/detector.gds
	$(MAGIC) layout/detector.tcl < /dev/null > build/layout/detector.log 2>&1
	@test -f build/layout/detector.gds || { tail -20 build/layout/detector.log; exit 1; }

# One picture a drawn block, for the README and the datasheet.
layout-plot: layout detector-layout
	$(foreach cell,$(LAYOUT_CELLS) detector,klayout -zz -r layout/plot_layout.py -rd gds=build/layout/$(cell).gds -rd png=doc/$(cell)_layout.png && ) true

# MAIN JOB
calibrate: all
	signoff sim $(CONFIG) loop_868 --corner tt
	@cat build/signoff/mullion_iq.sim.loop_868/spec/table.md

# TESTS
test: all pytest signoff

pytest: build/python.stamp
	$(PYTHON) -m pytest -q

# Every configuration in signoff/ is run, and a failure of one still lets the others run.
# The drawn blocks' runs go one after another beside the whole IP's, whose loop runs take the
# longest, and their output follows when all have ended.
BLOCK_CONFIGS := iq_core bias

signoff: all
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@mkdir -p build/logs
	@rm -f build/logs/signoff_*.failed
	@for block in $(BLOCK_CONFIGS); do \
		signoff run signoff/$$block.toml > build/logs/signoff_$$block.log 2>&1 || touch build/logs/signoff_$$block.failed; \
	done & blocks=$$!; \
	status=0; signoff run $(CONFIG) || status=1; \
	wait $$blocks; \
	for block in $(BLOCK_CONFIGS); do \
		cat build/logs/signoff_$$block.log; \
		test -f build/logs/signoff_$$block.log || status=1; \
		test ! -f build/logs/signoff_$$block.failed || status=1; \
	done; exit $$status

# RECORDED RUNS
core-ac: all
	signoff sim $(CONFIG) core_ac --corner tt

threshold: all
	signoff sim $(CONFIG) detector_threshold --corner tt

# Run make calibrate first: the plot is drawn from its record, or from another record of loop_868 at tt
# (make plots LOOP_RECORD=build/signoff/mullion_iq/spec/loop_868/tt/loop.dat after make test).
LOOP_RECORD ?= build/signoff/mullion_iq.sim.loop_868/spec/loop_868/tt/loop.dat

plots: build/python.stamp
	$(PYTHON) tools/plot_loop.py $(LOOP_RECORD) doc/loop_868_tt.png \
		--vdd 1.8 --title "loop_868 at tt, extracted core"

clean:
	rm -rf build

# CROSSINGS
# The two corners that pair the transistors of one extreme with the passives of the other are in
# benches/crossings.toml. Each run has its own folder, so that one bench can be run again alone
# (make crossings CROSSING_BENCHES=detector) and the note is still written from every folder.
CROSSING_CONFIG := benches/crossings.toml
CROSSINGS := ff_hot ss_low_rc_hot ff_high_rc_cold
CROSSING_BLOCKS := core_1g core_ac stability detector loop_433_ref
CROSSING_BENCHES ?= $(CROSSING_BLOCKS)
CROSSING_CORES ?= 3
crossing_ff_hot := --corner ff --at temp=125 --at vdd=1.62
crossing_ss_low_rc_hot := --corner ss_low_rc --at temp=125 --at vdd=1.62
crossing_ff_high_rc_cold := --corner ff_high_rc --at temp=-40 --at vdd=1.62
CROSSING_RUNS := $(foreach crossing,$(CROSSINGS),$(CROSSING_BENCHES:%=build/crossings/$(crossing)/%.log))

.PHONY: crossings loop-seeds $(CROSSING_RUNS)

crossings: all
	$(MAKE) --no-print-directory -j$(CROSSING_CORES) $(CROSSING_RUNS)
	$(PYTHON) tools/record_crossings.py build/crossings doc/notes/crossings.md \
		--crossings $(CROSSINGS) --benches $(CROSSING_BLOCKS)

# --at pins temp and vdd, which also folds the swing row's own temperatures into the one run.
# signoff's exit code only goes into the log. A missed row is a result, and the record judges every figure.
# The old folder is removed first, since a configuration that can't be read leaves it as it was.
$(CROSSING_RUNS): build/crossings/%.log:
	@rm -rf build/crossings/$* && mkdir -p $(dir $@)
	signoff sim $(CROSSING_CONFIG) $(notdir $*) $(crossing_$(patsubst %/,%,$(dir $*))) --samples 0 -j 1 \
		--out build/crossings/$* > $@ 2>&1; echo "signoff exit code $$?" >> $@

# LOOP CODES
# Both loops beside their AC reference core at the three corners, for the final code against the best code.
RECORDS_CONFIG := benches/records.toml
LOOP_CODE_BENCHES := loop_433_ref loop_868_ref
LOOP_CODE_CORNERS := tt ss ff
LOOP_CODE_RUNS := $(foreach bench,$(LOOP_CODE_BENCHES),$(LOOP_CODE_CORNERS:%=build/loop-codes/$(bench)/%.log))

.PHONY: loop-codes $(LOOP_CODE_RUNS)

loop-codes: all
	$(MAKE) --no-print-directory -j$(CROSSING_CORES) $(LOOP_CODE_RUNS)
	$(PYTHON) tools/record_loop_codes.py build/loop-codes doc/notes/loop-codes.md \
		--benches $(LOOP_CODE_BENCHES) --corners $(LOOP_CODE_CORNERS)

$(LOOP_CODE_RUNS): build/loop-codes/%.log:
	@rm -rf build/loop-codes/$* && mkdir -p $(dir $@)
	signoff sim $(RECORDS_CONFIG) $(patsubst %/,%,$(dir $*)) --corner $(notdir $*) --samples 0 -j 1 \
		--out build/loop-codes/$* > $@ 2>&1; echo "signoff exit code $$?" >> $@

# LOOP SEEDS
# loop_868 at tt over five mismatch samples. Its rows add one run without mismatch, which the note keeps.
LOOP_SEEDS := 5

loop-seeds: all
	@rm -rf build/loop-seeds
	signoff sim $(CONFIG) loop_868 --corner tt --samples $(LOOP_SEEDS) -j $(CROSSING_CORES) \
		--out build/loop-seeds > build/loop-seeds.log 2>&1; echo "signoff exit code $$?" >> build/loop-seeds.log
	$(PYTHON) tools/record_loop_seeds.py build/loop-seeds doc/notes/loop-seeds.md --samples $(LOOP_SEEDS)

# MODEL
# The model bench compiles the Verilog-A source into its own run folder too, so a bench never
# runs a stale build. The parameter files are committed for the benches built on the model.
MODEL_CORNERS := tt ss ff

.PHONY: model model-params yield

model: build/model/mullion_iq.osdi

build/model/mullion_iq.osdi: model/mullion_iq.va
	@mkdir -p build/model
	openvaf model/mullion_iq.va -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }

# One corner at a time, since each run already starts three ngspice processes.
model-params: all
	@for corner in $(MODEL_CORNERS); do \
		rm -rf build/model-params/$$corner; mkdir -p build/model-params; \
		signoff sim $(CONFIG) model --corner $$corner --out build/model-params/$$corner \
			> build/model-params/$$corner.log 2>&1 || { tail -20 build/model-params/$$corner.log; exit 1; }; \
		cp build/model-params/$$corner/spec/model/$$corner/model_params.spice model/params_$$corner.spice || exit 1; \
		grep "mismatch_error_db" build/model-params/$$corner.log; \
	done

# The yield bench runs at ss, the corner of its row. Its result is written into its note, and its
# spreads are kept for the benches that draw the model.
yield: all
	@rm -rf build/model-yield
	signoff sim $(CONFIG) yield --corner ss --out build/model-yield > build/model-yield.log 2>&1; \
		echo "signoff exit code $$?" >> build/model-yield.log
	$(PYTHON) model/record_yield.py build/model-yield doc/notes/trim-yield.md
	cp build/model-yield/spec/yield/ss/spreads.spice model/spreads_ss.spice

# LOGIC AND FLOW
# The stock OpenROAD flow on the sequencer, routed and timed at its slow and fast corners.
# Its work goes to build/flow, and the flow bench runs the same script in its own folder.
.PHONY: flow

flow:
	$(PYTHON) flow/flow.py build/flow

# DATASHEET
# Recorded runs for the datasheet, at tt unless named. The records stay in DATASHEET_RUNS, and
# the plots are drawn into doc/ with the model's curves of model-band under the transistor points.
DATASHEET_RUNS ?= build/datasheet
DATASHEET_CORNERS := tt ss ff
MODEL_BAND_RUN := $(DATASHEET_RUNS)/model_band

.PHONY: noise power model-band datasheet-plots

# The noise estimate at the four conditions of the note, one run folder each.
NOISE_RUNS := tt ss ss_125 ff
noise_tt := --corner tt
noise_ss := --corner ss
noise_ss_125 := --corner ss --at temp=125
noise_ff := --corner ff

noise: all
	@rm -rf $(DATASHEET_RUNS)/noise $(DATASHEET_RUNS)/detector
	$(foreach run,$(NOISE_RUNS),signoff sim $(RECORDS_CONFIG) detector_noise $(noise_$(run)) --out $(DATASHEET_RUNS)/noise/$(run) && ) true
	signoff sim $(CONFIG) detector --corner tt --samples 0 --out $(DATASHEET_RUNS)/detector

power: all
	@rm -rf $(DATASHEET_RUNS)/power
	$(foreach corner,$(DATASHEET_CORNERS),signoff sim $(RECORDS_CONFIG) power_blocks --corner $(corner) --out $(DATASHEET_RUNS)/power/$(corner) && ) true

# The model alone by AC at the three corners' parameter files and at the ends of the RC spread.
# It runs in seconds, without signoff.
model-band:
	@rm -rf $(MODEL_BAND_RUN)
	$(PYTHON) model/band.py $(MODEL_BAND_RUN)

datasheet-plots: all model-band
	@for corner in $(DATASHEET_CORNERS); do \
		rm -rf $(DATASHEET_RUNS)/band_$$corner; \
		signoff sim $(RECORDS_CONFIG) core_band --corner $$corner --out $(DATASHEET_RUNS)/band_$$corner || exit 1; \
	done
	$(PYTHON) tools/plot_datasheet.py --out doc --table $(DATASHEET_RUNS)/band_table.md \
		$(foreach corner,$(DATASHEET_CORNERS),--band $(corner)=$(DATASHEET_RUNS)/band_$(corner)/spec/core_band/$(corner)/core_band.dat \
			--model-codes $(corner)=$(MODEL_BAND_RUN)/model_codes_$(corner).dat \
			--model-band $(corner)=$(MODEL_BAND_RUN)/model_band_$(corner).dat)
