CONFIG := signoff/bosinvlna.toml
CROSSINGS := crossing/crossings.toml
BENCHES := sparam noise stability loop wake compression twotone follower
CORNERS := tt ss_cold ff_hot
CROSSING_CORNERS := ss_cold_hv ff_hot_lv ss_cold_pbcs ff_hot_pwcs tt_rwcs_cbcs tt_rbcs_cwcs
PYTHON ?= python3
PYTHON_EXE ?= python3
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: typical check test signoff layout layout_plot sbichar crossings plots clean

# the LNA at typical, one bench after another, and its table; a missed row
# does not stop the others, a bench that gives no figure does
typical: layout
	rm -f build/records/typical.json build/records/typical_rows.md
	@for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt --samples 0; \
	  $(PYTHON) scripts/figures.py collect $(CONFIG) $$bench tt build/records/typical.json || exit 1; \
	  tail -n +3 build/signoff/bosinvlna.sim.$$bench/spec/table.md >> build/records/typical_rows.md; \
	done
	$(PYTHON) scripts/figures.py table build/records/typical.json
	@echo
	@echo "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
	@echo "|---|---|---|---|---|---|---|---|"
	@cat build/records/typical_rows.md

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# lna_core from its magic script; magic exits 0 on a tcl error, so the gds is
# removed first and its absence fails the target
layout:
	mkdir -p build/layout
	rm -f build/layout/lna_core.gds
	$(MAGIC) layout/lna_core.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s build/layout/lna_core.gds || { tail -n 20 build/layout/magic.log; exit 1; }

# layout plot for the documents
layout_plot: layout
	$(PYTHON_EXE) scripts/plot_layout.py

# inverter length choice, recorded at the corners and the crossings
sbichar: layout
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
crossings: layout
	rm -f build/records/crossings_*.json
	@for bench in follower sparam noise compression wake; do \
	  for corner in $(CROSSING_CORNERS); do \
	    signoff sim $(CROSSINGS) $$bench --corner $$corner; \
	    $(PYTHON) scripts/figures.py collect $(CROSSINGS) $$bench $$corner build/records/crossings_$$bench.json || exit 1; \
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
