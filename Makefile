CONFIG := signoff/bosinvlna.toml
CROSSINGS := crossing/crossings.toml
BENCHES := sparam noise stability loop wake compression twotone follower
CORNERS := tt ss_cold ff_hot
CROSSING_CORNERS := ss_cold_hv ff_hot_lv ss_cold_pbcs ff_hot_pwcs tt_rwcs_cbcs tt_rbcs_cwcs
PYTHON ?= python3

.PHONY: setup typical check test signoff sbichar crossings plots clean

# signoff runs the posts with the python3 on the PATH, so the packages go there
setup:
	PIP_ROOT_USER_ACTION=ignore PIP_DISABLE_PIP_VERSION_CHECK=1 python3 -m pip install -q -r requirements.txt

# the LNA at typical, one bench after another, and its table; a missed row
# does not stop the others, a failed run or a missing figure does
typical: setup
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

signoff:
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# inverter length choice, recorded at the corners and the crossings
sbichar:
	rm -f build/records/sbichar.json
	@for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) sbichar --corner $$corner || exit 1; \
	  $(PYTHON) scripts/figures.py collect $(CONFIG) sbichar $$corner build/records/sbichar.json || exit 1; \
	done
	@for corner in $(CROSSING_CORNERS); do \
	  signoff sim $(CROSSINGS) sbichar --corner $$corner || exit 1; \
	  $(PYTHON) scripts/figures.py collect $(CROSSINGS) sbichar $$corner build/records/sbichar.json || exit 1; \
	done
	echo "inverter characterisation, Wp/Wn = 2.5, written by make sbichar (schematic)" > records/sbichar.txt
	$(PYTHON) scripts/figures.py table build/records/sbichar.json >> records/sbichar.txt
	cat records/sbichar.txt

# each block's shortest bench once at the crossings of the ranges, outside CI
crossings:
	rm -f build/records/crossings_*.json
	@for bench in follower sparam noise compression wake; do \
	  for corner in $(CROSSING_CORNERS); do \
	    $(PYTHON) scripts/figures.py sim $(CROSSINGS) $$bench $$corner build/records/crossings_$$bench.json || exit 1; \
	  done; \
	done
	echo "crossings of the specification's ranges, written by make crossings (schematic)" > records/crossings.txt
	@for bench in follower sparam noise compression wake; do \
	  echo >> records/crossings.txt; echo "$$bench" >> records/crossings.txt; \
	  $(PYTHON) scripts/figures.py table build/records/crossings_$$bench.json >> records/crossings.txt; \
	done
	cat records/crossings.txt

# s-parameter plot from the last signoff run
plots:
	$(PYTHON) scripts/plot_sparam.py

clean:
	rm -rf build
