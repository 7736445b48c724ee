# pico-doubler
CONFIG := signoff/pico_doubler.toml
CORNERS := tt,ss_cold,ff_hot,fs_cold,sf_hot
FIRST := --at vpk=0.2 --at iload=1e-6 --at hirange=0
JOBS ?= 8

.PHONY: test layout layout-gds layout-png check first spread sweep crossings feasibility losses brownout clean

# Unit tests of the project's own measurements
test:
	python3 -m pytest -q tests

# The multiplier's layout from layout/multiplier.tcl, its capacitance-only extraction by
# layout/extract.tcl, and the same netlist with its parallel fingers merged and the
# schematic's device names and ports, which every bench simulates (the extracted key of
# signoff/multiplier.toml and signoff/pico_doubler.toml; signoff matches it against the
# schematic and against its own extraction's capacitance)
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: layout-gds
	rm -rf build/extracted
	mkdir -p build/extracted
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/extract.tcl > build/layout/extract.log 2>&1 || { tail -5 build/layout/extract.log; exit 1; }
	grep -q '^extract: ' build/layout/extract.log || { tail -5 build/layout/extract.log; exit 1; }
	python3 tools/merge_parallel.py build/layout/multiplier_flat.spice cells/multiplier.spice build/extracted/multiplier_merged.spice

# The layout alone, as the planted layout fault rebuilds it
layout-gds:
	rm -rf build/layout
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/multiplier.tcl > build/layout/magic.log 2>&1 || { tail -5 build/layout/magic.log; exit 1; }
	grep -q '^multiplier: row' build/layout/magic.log || { tail -5 build/layout/magic.log; exit 1; }

# The pictures of the layout in doc/, from the GDS that make layout-gds writes: the whole
# multiplier, and the fourth stage's diode D8 with its switches and range bank (the window in um)
PYTHON_EXE ?= python3
layout-png: layout-gds
	$(PYTHON_EXE) tools/layout_png.py build/layout/multiplier.gds doc/multiplier_layout.png 1200
	$(PYTHON_EXE) tools/layout_png.py build/layout/multiplier.gds doc/multiplier_stage4.png 1200 660 -24 786 30

# The tests and the sign-off of every configuration, as CI runs them. signoff 1.6c stops its
# spec check at the locked efficiency row (signoff/pending, the tool: rows), and
# tools/unjudged_rows.py stands in for the rows and faults that it leaves unjudged.
check: test layout
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || exit 1; \
	  python3 tools/unjudged_rows.py $$config build/signoff/$$(basename $$config .toml) signoff/pending || exit 1; \
	done

# The first condition at the typical corner
first:
	signoff sim $(CONFIG) rect --corner tt $(FIRST) --out build/first

# Unit I_S and n of every diode at the five corners, and the range bank joined
# signoff sim exits non-zero here because the rows' figures are left out; the table's
# generator fails on any missing record instead.
spread:
	mkdir -p build results
	-signoff sim $(CONFIG) rect --corner $(CORNERS) --at characterise_only=1 --at code=7 $(FIRST) -j $(JOBS) --out build/spread > build/spread.log 2>&1
	-signoff sim $(CONFIG) rect --corner $(CORNERS) --at characterise_only=1 --at code=7 --at vpk=0.3 --at iload=1e-5 --at hirange=1 -j $(JOBS) --out build/spread-high > build/spread-high.log 2>&1
	python3 tools/unit_spread.py build/spread build/spread-high results/unit_spread.md "make spread"

# Output and efficiency against the eight codes at the five corners in both ranges, and the
# model's code from rect's own runs at each range's load. Sweep runs start warm at 0.6 V and
# settle on their trend. signoff sim exits non-zero for the
# rows that a sweep leaves out; the table's generator lists a run that stopped unsettled
# and fails on any other missing record instead.
SWEEP_AT := --at code=0,1,2,3,4,5,6,7 --at start=0.6
sweep:
	mkdir -p build results
	-signoff sim $(CONFIG) rect --corner $(CORNERS) $(SWEEP_AT) $(FIRST) -j $(JOBS) --out build/sweep/low > build/sweep-low.log 2>&1
	-signoff sim $(CONFIG) rect --corner $(CORNERS) $(SWEEP_AT) --at vpk=0.3 --at iload=1e-5 --at hirange=1 -j $(JOBS) --out build/sweep/high > build/sweep-high.log 2>&1
	-signoff sim $(CONFIG) rect --corner $(CORNERS) $(FIRST) -j $(JOBS) --out build/sweep/model-low > build/sweep-model-low.log 2>&1
	-signoff sim $(CONFIG) rect --corner $(CORNERS) --at vpk=0.3 --at iload=1e-5 --at hirange=1 -j $(JOBS) --out build/sweep/model-high > build/sweep-model-high.log 2>&1
	python3 tools/sweep_table.py build/sweep results/sweep.md results/trim_codes.json "make sweep" "$$(grep '^XCP1 ' cells/multiplier.spice)" 0.6

# The shortest bench of each block at the crossings of the specification's ranges
# ss and fs take 70 C and sf takes 0 C through --at temp. signoff sim exits non-zero where
# a row misses, which the record shows; the generator fails on a run with no table.
HOT := --corner ss_cold,fs_cold --at temp=70
COLD := --corner sf_hot --at temp=0
HIGH := --at vpk=0.3 --at iload=1e-5 --at hirange=1
crossings:
	mkdir -p build/crossings results
	-signoff sim $(CONFIG) rect $(HOT) $(FIRST) -j $(JOBS) --out build/crossings/rect_hot > build/crossings/rect_hot.log 2>&1
	-signoff sim $(CONFIG) rect $(COLD) $(FIRST) -j $(JOBS) --out build/crossings/rect_cold > build/crossings/rect_cold.log 2>&1
	-signoff sim $(CONFIG) rect --corner ss_cold,fs_cold $(HIGH) -j $(JOBS) --out build/crossings/high_start > build/crossings/high_start.log 2>&1
	-signoff sim $(CONFIG) rect $(COLD) $(HIGH) -j $(JOBS) --out build/crossings/high_start_sf_cold > build/crossings/high_start_sf_cold.log 2>&1
	-signoff sim $(CONFIG) detector $(HOT) -j $(JOBS) --out build/crossings/detector_hot > build/crossings/detector_hot.log 2>&1
	-signoff sim $(CONFIG) detector $(COLD) -j $(JOBS) --out build/crossings/detector_cold > build/crossings/detector_cold.log 2>&1
	-signoff sim $(CONFIG) limiter_knee $(HOT) -j $(JOBS) --out build/crossings/limiter_knee_hot > build/crossings/limiter_knee_hot.log 2>&1
	-signoff sim $(CONFIG) limiter_knee $(COLD) -j $(JOBS) --out build/crossings/limiter_knee_cold > build/crossings/limiter_knee_cold.log 2>&1
	-signoff sim $(CONFIG) limiter_loop $(HOT) -j $(JOBS) --out build/crossings/limiter_loop_hot > build/crossings/limiter_loop_hot.log 2>&1
	-signoff sim $(CONFIG) limiter_loop $(COLD) -j $(JOBS) --out build/crossings/limiter_loop_cold > build/crossings/limiter_loop_cold.log 2>&1
	-signoff sim $(CONFIG) idle --corner ff_hot,sf_hot -j $(JOBS) --out build/crossings/idle > build/crossings/idle.log 2>&1
	python3 tools/crossings_table.py build/crossings results/crossings.md "make crossings"

# Ideal-capacitor ladder of kit natives over a common width scale at the five corners, and at
# typical transistors at 70 C, which the locked corners leave out
# The check runs the facts' points with unshared diffusions; the generator fails on any
# missing or unparsed record.
FEASIBILITY_SCALES := 1,1.2,1.4,1.7,2,2.3,2.7,3.2,4,5,6.5,8,9.4,11,13,16,19,20.5,22,24,26.9,29,32,35,38,44,52,62,72
FEASIBILITY_PUMPS := 7,14,20
FEASIBILITY_CHECK_SCALES := 1.4,2.3,9.4,19,22,26.9,35,52
FEASIBILITY_HIGH_SCALES := 4,6,9,13,19,27,40,60,90,135,200,300,450,680
FEASIBILITY_HIGH_PUMP := 51
FEASIBILITY_TYPICAL_HOT_SCALES := 1,1.4,2,2.3,2.7,3.2,4,5,6.5,8,9.4,11,13,16,19
feasibility:
	mkdir -p build results
	signoff sim $(CONFIG) feasibility --corner $(CORNERS) --at scale=$(FEASIBILITY_SCALES) --at cpump=$(FEASIBILITY_PUMPS) -j $(JOBS) --out build/feasibility-low > build/feasibility-low.log 2>&1
	signoff sim $(CONFIG) feasibility --corner $(CORNERS) --at scale=$(FEASIBILITY_CHECK_SCALES) --at cpump=$(FEASIBILITY_PUMPS) --at unshared=1 -j $(JOBS) --out build/feasibility-unshared > build/feasibility-unshared.log 2>&1
	signoff sim $(CONFIG) feasibility --corner $(CORNERS) --at scale=$(FEASIBILITY_HIGH_SCALES) --at cpump=$(FEASIBILITY_HIGH_PUMP) --at vpk=0.3 --at iload=1e-5 -j $(JOBS) --out build/feasibility-high > build/feasibility-high.log 2>&1
	signoff sim $(CONFIG) feasibility --corner tt --at temp=70 --at scale=$(FEASIBILITY_TYPICAL_HOT_SCALES) --at cpump=$(FEASIBILITY_PUMPS) -j $(JOBS) --out build/feasibility-typical-hot > build/feasibility-typical-hot.log 2>&1
	python3 tools/feasibility_table.py --low build/feasibility-low --scales $(FEASIBILITY_SCALES) --pumps $(FEASIBILITY_PUMPS) --unshared build/feasibility-unshared --unshared-scales $(FEASIBILITY_CHECK_SCALES) --high build/feasibility-high --high-scales $(FEASIBILITY_HIGH_SCALES) --high-pump $(FEASIBILITY_HIGH_PUMP) --typical-hot build/feasibility-typical-hot --typical-hot-scales $(FEASIBILITY_TYPICAL_HOT_SCALES) --output results/feasibility.md --command "make feasibility"

# Losses of the first condition at ss_cold against the ideal ladder at the same width and pumps
LOSS_SCALE := 24.8
LOSS_PUMP := 20
losses:
	mkdir -p build results
	-signoff sim $(CONFIG) rect --corner ss_cold $(FIRST) --out build/losses/rect > build/losses-rect.log 2>&1
	signoff sim $(CONFIG) feasibility --corner ss_cold --at scale=$(LOSS_SCALE) --at cpump=$(LOSS_PUMP) --out build/losses/ideal > build/losses-ideal.log 2>&1
	-signoff sim $(CONFIG) switch_drop --corner ss_cold --out build/losses/drop > build/losses-drop.log 2>&1
	python3 tools/loss_table.py build/losses/rect build/losses/ideal build/losses/drop results/losses.md "make losses"

# A brown-out dip below the release level at sf_hot, for the record
# signoff sim exits non-zero here since the bench has no rows; the record's generator fails on
# any missing figure instead.
brownout:
	mkdir -p build results
	-signoff sim $(CONFIG) brownout --corner sf_hot --out build/brownout > build/brownout.log 2>&1
	python3 tools/brownout_record.py build/brownout results/brownout.md "make brownout"

clean:
	rm -rf build
