CONFIG := signoff/bosinvlna.toml
CROSSINGS := crossing/crossings.toml
BENCHES := sparam noise stability loop wake powerdown compression twotone follower model
CORNERS := tt ss_cold ss_hot ff_cold ss_cold_hv
CROSSING_CORNERS := ss_cold_hv_rbcs_cwcs ss_hot_hv ss_cold_rwcs_cbcs ss_hot_hv_rwcs_cbcs ff_cold_lv ff_hot \
	tt_cold_rwcs_cbcs tt_cold_rbcs_cwcs tt_hot_rwcs_cbcs tt_hot_rbcs_cwcs
PYTHON ?= python3
PYTHON_EXE ?= python3
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MISMATCH_TAG := every block extracted

.PHONY: setup typical check test signoff layout wire_loads layout_plot calibration results sbichar crossings corner_crossings statistics knob mismatch noise_rc model_records plots plot_runs same_sample codestep clean

# signoff runs the posts with the python3 on the PATH, so the packages go there
setup:
	PIP_ROOT_USER_ACTION=ignore PIP_DISABLE_PIP_VERSION_CHECK=1 python3 -m pip install -q -r requirements.txt

# the LNA at typical, one bench after another, and its table; a missed row
# does not stop the others, a failed run or a missing figure does
typical: setup layout
	rm -f build/records/typical.json
	@for bench in $(BENCHES); do \
	  $(PYTHON) scripts/figures.py sim $(CONFIG) $$bench tt build/records/typical.json || exit 1; \
	done
	$(PYTHON) scripts/figures.py table build/records/typical.json
	@echo
	@echo "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
	@echo "|---|---|---|---|---|---|---|---|"
	@for bench in $(BENCHES); do \
	  tail -n +3 build/signoff/$(basename $(notdir $(CONFIG))).sim.$$bench/spec/table.md; \
	done

check: test signoff

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup layout wire_loads
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# the drawn blocks, each from its magic script, and the macro from them last; the
# gds stays in build/. make layout LAYOUT_CELLS=lna_rail draws one block.
LAYOUT_CELLS := lna_core lna_rail lna_header lna_follower lna_gain_switch bosinvlna

layout:
	mkdir -p build/layout
	@for cell in $(LAYOUT_CELLS); do \
	  rm -f build/layout/$$cell.gds; \
	  $(MAGIC) layout/$$cell.tcl < /dev/null > build/layout/$$cell.log 2>&1; \
	  test -s build/layout/$$cell.gds || { tail -n 20 build/layout/$$cell.log; exit 1; }; \
	done

# the schematics with the wire and plate loads of the drawn blocks, which the
# schematic configuration simulates: each block's extraction and the macro's
WIRE_BLOCKS := $(filter-out bosinvlna,$(LAYOUT_CELLS))

wire_loads: layout
	signoff extract $(CONFIG) $(WIRE_BLOCKS)
	signoff extract signoff/bosinvlna_macro.toml bosinvlna
	$(PYTHON) scripts/wire_loads.py build/extracted build/schematic

# the calibration table, from a sweep of the kit's 45 corner dies on the extracted
# core; it rewrites bench/calibration.inc and records/calibration.txt
calibration: setup layout
	$(PYTHON) scripts/calibration.py run

# the table of rows in README.md and doc/results.rst, from the last signoff run
results:
	$(PYTHON) scripts/results.py

# layout plot for the documents
layout_plot: layout
	$(PYTHON_EXE) scripts/plot_layout.py

# inverter length and rail resistor choice, recorded at the corners and the
# crossings. Every log is checked for a transient operating point and for
# fewer figures than at the first corner; collect stops on a figure that is
# not a number, which signoff sim passes.
SBICHAR_RUNS := $(CORNERS:%=$(CONFIG):%) $(CROSSING_CORNERS:%=$(CROSSINGS):%)

sbichar: setup layout
	rm -f build/records/sbichar.json build/records/reschar.json
	@for bench in sbichar reschar; do \
	  expected=; \
	  for run in $(SBICHAR_RUNS); do \
	    config=$${run%:*}; corner=$${run##*:}; \
	    signoff sim $$config $$bench --corner $$corner || exit 1; \
	    log=build/signoff/$$(basename $$config .toml).sim.$$bench/spec/$$bench/$$corner/run.log; \
	    if grep -Eq 'Transient op|stepping failed|timestep too small' $$log; then \
	      echo "$$log: no direct operating point"; exit 1; fi; \
	    count=$$(grep -Ec '^[A-Za-z_][A-Za-z0-9_]* = ' $$log); \
	    if [ -z "$$expected" ]; then expected=$$count; fi; \
	    if [ "$$count" -ne "$$expected" ]; then \
	      echo "$$log: $$count figures, $$expected at the first corner"; exit 1; fi; \
	    $(PYTHON) scripts/figures.py collect $$config $$bench $$corner build/records/$$bench.json || exit 1; \
	  done; \
	done
	echo "inverter and rail resistor characterisation, Wp/Wn = 2.5, written by make sbichar (schematic)" > records/sbichar.txt
	echo >> records/sbichar.txt
	echo "The l* rows are bare inverters over length. The bare_* stage is an SBI (Wn = 6.95 um, L = 0.18 um) fed from vdd, and the rsil_* and rppd_* stages are the same SBI three times wider, fed through Rs in that kind to a rail with a 60 um x 60 um cap_cmim decap. Every stage has Rf in rppd (1 um x 17 um) and drives an identical inverter whose output is held at AC ground, and its gain is taken from an ac analysis at 2.44 GHz." >> records/sbichar.txt
	echo "Rs is rsil, 1 um x 154 um (rsil_rs_ohm), because its positive coefficient lowers Rs at ss_cold and raises it at ff_hot, so the rail stage keeps more current in the cold and less in the heat than with rppd, whose wcs section raises Rs at ss_cold." >> records/sbichar.txt
	echo "The reschar rows are one resistor of each kind at 190 uA, swept in temperature with dc temp and checked against an operating point after each option temp (sweep_vs_op_ppm). rhigh kept its coefficient in both, and its thermal node stayed at 0 V. A reset after option temp restores the deck's .temp, so a sweep written that way shows no coefficient for any kind." >> records/sbichar.txt
	echo >> records/sbichar.txt
	echo "sbichar" >> records/sbichar.txt
	$(PYTHON) scripts/figures.py table build/records/sbichar.json >> records/sbichar.txt
	echo >> records/sbichar.txt
	echo "reschar" >> records/sbichar.txt
	$(PYTHON) scripts/figures.py table build/records/reschar.json >> records/sbichar.txt
	cat records/sbichar.txt

# the rule on every corner die at the table's step edges, passed by the reading
# errors, outside CI
crossings: setup layout
	$(PYTHON) scripts/crossings.py run
	$(PYTHON) scripts/crossings.py record

# each block's shortest bench once at the crossings of the ranges, outside CI
corner_crossings: setup layout
	rm -f build/records/crossings_*.json
	@for bench in follower sparam noise compression wake; do \
	  for corner in $(CROSSING_CORNERS); do \
	    $(PYTHON) scripts/figures.py sim $(CROSSINGS) $$bench $$corner build/records/crossings_$$bench.json || exit 1; \
	  done; \
	done
	echo "crossings of the specification's ranges, written by make corner_crossings (lna_core extracted, the other blocks schematic)" > records/corner_crossings.txt
	@for bench in follower sparam noise compression wake; do \
	  echo >> records/corner_crossings.txt; echo "$$bench" >> records/corner_crossings.txt; \
	  $(PYTHON) scripts/figures.py table build/records/crossings_$$bench.json >> records/corner_crossings.txt; \
	done
	cat records/corner_crossings.txt

# dies drawn from the kit's statistical sections, each calibrated by the rule
# and run at every step of the table, outside CI; a failed run or a missing
# figure stops the target, a miss of a row is recorded
STATISTICS_WORKERS ?= 6
STATISTICS_RUN := build/signoff/statistics.sim.dies/spec/dies/tt

statistics: setup layout
	mkdir -p build/records
	rm -f $(STATISTICS_RUN)/results.json
	STATISTICS_WORKERS=$(STATISTICS_WORKERS) signoff sim statistics/statistics.toml dies --corner tt > build/records/statistics.log 2>&1 || \
	  { cat build/records/statistics.log; tail -n 20 $(STATISTICS_RUN)/command.log 2>/dev/null; exit 1; }
	@if [ ! -s $(STATISTICS_RUN)/results.json ] || grep -q '=none' build/records/statistics.log; then \
	  cat build/records/statistics.log; echo "statistics: the dies bench gave no results"; exit 1; fi
	$(PYTHON) scripts/statistics.py record $(STATISTICS_RUN)/results.json records/statistics.txt
	cat records/statistics.txt

# where each off knob switch starts to conduct, at the five corners, outside CI; a
# failed corner stops the target with a record of the corners before it
knob: setup layout
	mkdir -p build/records
	rm -f build/records/knob.json
	@for corner in $(CORNERS); do \
	  $(PYTHON) scripts/figures.py sim calibration/knob.toml knob $$corner build/records/knob.json || { \
	    $(PYTHON) -m scripts.knob record build/records/knob.json records/knob.txt $$corner; \
	    cat records/knob.txt; exit 1; }; \
	done
	$(PYTHON) -m scripts.knob record build/records/knob.json records/knob.txt
	cat records/knob.txt

# ten mismatch seeds at tt and at ss_cold, where the sbi2 headroom is least, outside CI;
# signoff sim exits non-zero on a missed row, so a run counts as failed only when its
# mismatch line is missing or a sample gave no figure
MISMATCH_CORNERS := tt ss_cold

mismatch: setup layout
	mkdir -p build/records
	echo "sparam bench over ten mismatch seeds at $(MISMATCH_CORNERS), written by make mismatch ($(MISMATCH_TAG))" > build/records/mismatch.txt
	@for corner in $(MISMATCH_CORNERS); do \
	  log=build/records/mismatch_$$corner.log; \
	  signoff sim $(CONFIG) sparam --corner $$corner --samples 10 > $$log; \
	  grep -q "^sparam $$corner mismatch: " $$log || { cat $$log; exit 1; }; \
	  if grep "^sparam $$corner mismatch: " $$log | grep -q '=none'; then \
	    echo "mismatch: a sample gave no figure at $$corner"; exit 1; fi; \
	  { echo; echo "$$corner"; grep "^sparam $$corner mismatch: " $$log | sed "s/^sparam $$corner mismatch: //; s/, \([a-z]\)/\n\1/g"; } >> build/records/mismatch.txt; \
	done
	cp build/records/mismatch.txt records/mismatch.txt
	cat records/mismatch.txt

# the noise bench with the core's wire resistance extracted beside the signed-off
# capacitance-only extraction, at tt and ss_cold, outside CI; Magic's resistance
# extraction is approximate
NOISE_RC := extraction/noise_rc.toml
NOISE_RC_CORNERS := tt ss_cold

noise_rc: setup layout
	mkdir -p build/records
	rm -f build/records/noise_c.json build/records/noise_rc.json
	@for corner in $(NOISE_RC_CORNERS); do \
	  $(PYTHON) scripts/figures.py sim $(CONFIG) noise $$corner build/records/noise_c.json || exit 1; \
	  $(PYTHON) scripts/figures.py sim $(NOISE_RC) noise $$corner build/records/noise_rc.json || exit 1; \
	done
	echo "noise bench at $(NOISE_RC_CORNERS), written by make noise_rc (signoff sim $(CONFIG) and $(NOISE_RC) noise, every block extracted; Magic's resistance extraction of the core is approximate)" > records/noise_rc.txt
	echo >> records/noise_rc.txt
	echo "capacitance only (the signed-off extraction)" >> records/noise_rc.txt
	$(PYTHON) scripts/figures.py table build/records/noise_c.json >> records/noise_rc.txt
	echo >> records/noise_rc.txt
	echo "resistance and capacitance in the core" >> records/noise_rc.txt
	$(PYTHON) scripts/figures.py table build/records/noise_rc.json >> records/noise_rc.txt
	cat records/noise_rc.txt

# the cascade model across the band and in compression at the five corners,
# outside CI; a corner that writes no table stops the target
MODEL_RECORDS := model/records.toml
MODEL_RUN := build/signoff/model_records.sim.sweep/spec/sweep

model_records: setup layout
	mkdir -p build/records
	echo "cascade model at the five corners, written by make model_records (signoff sim $(MODEL_RECORDS) sweep, block benches on the devices and wiring of the extracted core, the other blocks schematic)" > build/records/model.txt
	@for corner in $(CORNERS); do \
	  rm -f $(MODEL_RUN)/$$corner/records.txt; \
	  signoff sim $(MODEL_RECORDS) sweep --corner $$corner > build/records/model_$$corner.log 2>&1; \
	  if [ ! -s $(MODEL_RUN)/$$corner/records.txt ] || grep -q '=none' build/records/model_$$corner.log; then \
	    cat build/records/model_$$corner.log; cat $(MODEL_RUN)/$$corner/command.log 2>/dev/null | tail -n 5; \
	    echo "model_records: no table at $$corner"; exit 1; fi; \
	  { echo; echo "$$corner"; cat $(MODEL_RUN)/$$corner/records.txt; } >> build/records/model.txt; \
	done
	cp build/records/model.txt records/model.txt
	cat records/model.txt

# datasheet plots, from the last signoff run unless PLOT_RUNS names other
# folders of BENCH/CORNER runs (make plots PLOT_RUNS=build/plot_runs)
PLOT_RUNS ?=

plots:
	$(PYTHON) scripts/plot_sparam.py $(PLOT_RUNS)
	$(PYTHON) scripts/plot_compression.py $(PLOT_RUNS)
	$(PYTHON) scripts/plot_wake.py $(PLOT_RUNS)

# the plotted benches at the corners with signoff sim, outside CI. signoff sim
# keeps only the last corner of a bench, so each corner's folder is copied to
# build/plot_runs as soon as it is made.
PLOT_BENCHES := stability noise compression wake

plot_runs: setup layout
	rm -rf build/plot_runs build/records/plot_runs.json
	@for bench in $(PLOT_BENCHES); do \
	  for corner in $(CORNERS); do \
	    $(PYTHON) scripts/figures.py sim $(CONFIG) $$bench $$corner build/records/plot_runs.json || exit 1; \
	    mkdir -p build/plot_runs/$$bench; \
	    cp -r build/signoff/$(basename $(notdir $(CONFIG))).sim.$$bench/spec/$$bench/$$corner build/plot_runs/$$bench/; \
	  done; \
	done

# mismatch samples at tt and ss_cold, each calibrated by the rule from start code 0
# and from code 31, beside the nominal run, outside CI. signoff sim takes two samples
# at least and keeps only its last run, so each run's folders are copied at once.
SAME_SAMPLE_CORNERS := tt ss_cold
SAME_SAMPLE_RUN := build/signoff/same_sample.sim.same_sample/spec/same_sample

same_sample: setup layout
	rm -rf build/records/same_sample
	mkdir -p build/records/same_sample
	@for corner in $(SAME_SAMPLE_CORNERS); do \
	  log=build/records/same_sample/$$corner.log; \
	  signoff sim calibration/same_sample.toml same_sample --corner $$corner > $$log 2>&1 || { cat $$log; exit 1; }; \
	  cp -r $(SAME_SAMPLE_RUN)/$$corner build/records/same_sample/ || exit 1; \
	  log=build/records/same_sample/$${corner}_samples.log; \
	  signoff sim calibration/same_sample.toml same_sample --corner $$corner --samples 2 > $$log 2>&1 || { cat $$log; exit 1; }; \
	  for sample in 1 2; do \
	    cp -r $(SAME_SAMPLE_RUN)/$${corner}_sample_$$sample build/records/same_sample/ || exit 1; \
	  done; \
	done
	$(PYTHON) -m scripts.same_sample record build/records/same_sample records/same_sample.txt $(SAME_SAMPLE_CORNERS)
	cat records/same_sample.txt

# the rail code stepped from 15 to 16 under a tone, in both bit orders at the five
# corners, outside CI; a failed corner stops the target
CODESTEP_RECORD := records/codestep.txt

codestep: setup layout
	mkdir -p build/records
	rm -f build/records/codestep.json
	@for corner in $(CORNERS); do \
	  $(PYTHON) scripts/figures.py sim calibration/codestep.toml codestep $$corner build/records/codestep.json || exit 1; \
	done
	echo "rail code stepped from 15 to 16 under a tone, written by make codestep (signoff sim calibration/codestep.toml codestep at $(CORNERS), lna_core extracted, the other blocks schematic)" > $(CODESTEP_RECORD)
	echo >> $(CODESTEP_RECORD)
	echo "The knob is left at the rule's setting and the rail code is held at 15 (01111) in place of the rule's code. A 2.44 GHz tone of -40 dBm available is fed through 50 ohm for 100 periods, and the code is then stepped to 16 (10000) through the fixture's 500 ohm drivers with 200 ps edges. In low_first the lower four bits fall 0.5 ns before the top bit rises, so the register passes code 0, and in top_first it passes code 31. Each order runs for 800 periods, and again with the emf at zero, because the step rings the output network near the tone. The tone at the load is the difference of the two runs." >> $(CODESTEP_RECORD)
	echo "The gain is read in one-period windows a quarter period apart. gain_step_db compares the last 100 periods with the 40 periods before the first pin edge. settle_ns runs from that edge to the end of the last window more than 0.1 dB from the final gain. excursion_db is the window furthest outside the gains before and after the step, negative below them, and vdd_core_excursion_mv is the sample of vdd_core furthest outside its levels before and after the step. kick_mv is the peak voltage at the output port in the run without the tone. The figures without an order give the order further from zero, with its sign." >> $(CODESTEP_RECORD)
	echo >> $(CODESTEP_RECORD)
	$(PYTHON) scripts/figures.py table build/records/codestep.json >> $(CODESTEP_RECORD)
	cat $(CODESTEP_RECORD)

clean:
	rm -rf build
