# pico-doubler
CONFIG := signoff/pico_doubler.toml
CORNERS := tt,ss_cold,ff_hot,fs_cold,sf_hot
FIRST := --at vpk=0.2 --at iload=1e-6 --at hirange=0
JOBS ?= 8

.PHONY: test check first spread sweep-tt clean

# Unit tests of the project's own measurements
test:
	python3 -m pytest -q tests

# The tests and the sign-off of every configuration, as CI runs them
check: test
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

# The first condition at the typical corner
first:
	signoff sim $(CONFIG) rect --corner tt $(FIRST) --out build/first

# Unit I_S and n of every diode at the five corners
# signoff sim exits non-zero here because the rows' figures are left out; the table's
# generator fails on any missing record instead.
spread:
	mkdir -p build results
	-signoff sim $(CONFIG) rect --corner $(CORNERS) --at characterise_only=1 --at code=7 $(FIRST) -j $(JOBS) --out build/spread > build/spread.log 2>&1
	python3 tools/unit_spread.py build/spread results/unit_spread.md "make spread"

# Output and efficiency against the eight codes at tt, first condition
sweep-tt:
	mkdir -p build results
	-signoff sim $(CONFIG) rect --corner tt --at code=0,1,2,3,4,5,6,7 $(FIRST) -j $(JOBS) --out build/sweep-tt > build/sweep-tt.log 2>&1
	python3 tools/sweep_table.py build/sweep-tt tt results/sweep_tt.md "make sweep-tt" "$$(grep '^XCP1 ' cells/multiplier.spice)"

clean:
	rm -rf build
