# pico-doubler

pico-doubler is the energy-harvesting rectifier at the front of a battery-less wearable
sensor chip on SKY130. It turns a 10 MHz carrier of 200 mV peak into a supply rail of at
least 0.70 V at a 1 uA load. Four doubler stages are fed in parallel from one RF rail, and
each of the eight diodes is a diode-connected 3.3 V native NMOS
(sky130_fd_pr__nfet_03v3_nvt) built as a unit array. A base of 2.4 units is always on,
binary groups of 3.2, 6.4 and 12.8 units follow a 3-bit width code (24.8 units at code 7),
and a range bank of 6.4 units with pump capacitors of its own joins for the 10 uA range.
Every native switch of the groups and the bank is driven from VOUT (on) to an off level of
about -0.45 V (-0.44 to -0.50 V at 200 mV, rect in the sign-off run, extracted multiplier) that
range_select makes from the carrier, so that the switches block at the
hot corners too. A shunt limiter keeps the rail below 1.9 V, and a detector asserts READY
once the rail can be used.

```
            +-------------+   RF   +------------------------------------------+  VOUT
 RFIN ------| rf_coupling |---+----| multiplier: 4 stages, D1..D8 arrays,      |----+------+---------+
 (50 ohm)   +-------------+   |    | trim and range switches, storage caps    |    |      |         |
                              |    +------------------------------------------+ +-------+ +----------+
                              |                       ^                        |limiter| | detector |--> READY
                              |                       | B[2:0], BN[2:0],       +-------+ +----------+
                              |                       | R, RN, RNP
                              |    +------------------+-----------------------+
 CODE[2:0], RANGE ------------+--->| range_select: off level from RF, pin     |
                                   | stages, level shifters, release hold     |
                                   +------------------------------------------+
```

Every block is transistors, and a real-number SystemVerilog model of the whole IP sets the
trim code. The multiplier is drawn (see Layout below) and simulated from its extracted
layout; the other blocks are simulated from their schematics, with estimated wire loads in
range_select, the detector and the RF coupling.
The IP has 199 kit devices (multiplier 91, range_select 71, detector 24, limiter 11,
rf_coupling 2 with the RF rail's metal resistor, counted from the subcircuits in cells/) and
about 318 pF of MIM capacitance at 2 fF/um^2 (multiplier 315.0 pF, range_select 2.9 pF,
limiter and detector 0.35 pF), inside the plan's 320 pF.

## Results

Figures at the five corners from `signoff run signoff/pico_doubler.toml` on the circuits
and layout of the commit that drew the multiplier (the sign-off run of 2026-12-24,
build/signoff/pico_doubler). The Origin column says where each row's figures come from:
"extracted" rows come from benches that hold the multiplier, which simulate its extracted
layout with the other blocks' schematics; "schematic" rows from benches without the
multiplier; "model" from the real-number model. The rect rows start from an empty output
with the code that the model's trim rule picks at each corner, shown in the first row, and
run 100 us, or 200 us where the rail still moves (ff_hot and sf_hot). At sf_hot the start
is slow. The rail stays below 0.2 V for the first 51 us, is at 0.51 V after 100 us and
settles at 0.530 V in the longer run (rect at sf_hot in a development run on commit
d17629f, extracted multiplier, which repeats the sign-off run's 0.530 V and 3.65 %). Where
even the longer run has not settled, rect takes the settled figures from a run started at
the model's node levels and says so in its log. No corner needed that in development runs
of rect at the five corners on the same commit.
Detector figures are the range or the worst of 30 mismatch samples. A figure in bold misses
its row. signoff 1.6c stops its spec check at the locked efficiency row (see Sign-off
below), so the rows after it are judged from signoff's own table by tools/unjudged_rows.py.

| Row | Limit | Origin | tt | ss_cold | ff_hot | fs_cold | sf_hot |
|---|---|---|---|---|---|---|---|
| code from the model, low and high range | | model | 6 and 7 | 7 and 7 | 0 and 2 | 7 and 7 | 0 and 1 |
| function (READY at the end) | 1 | extracted | 1 | 1 | **0** | 1 | **0** |
| vout_low, 200 mV, 1 uA (V) | at least 0.70 | extracted | 0.767 | 0.785 | **0.579** | 0.702 | **0.530** |
| vout_low_ff_hot and vout_low_sf_hot, 95 % of the ideal ladder's best (V) | at least 0.624 and 0.540 | extracted | | | **0.579** | | **0.530** |
| vout_high, 300 mV, 10 uA (V) | at least 0.70 | extracted | 1.057 | 0.940 | **0.176** | 0.809 | 0.793 |
| efficiency, 200 mV, 1 uA (%) | at least 20 | extracted | **6.14** | **18.85** | **6.20** | 24.93 | **3.65** |
| vout_limit, 1 V, both ranges (V) | at most 1.90 | extracted | 1.670 | 1.772 | 1.531 | 1.731 | 1.593 |
| startup (us) | at most 40 | extracted | 19.7 | 32.0 | **not asserted** | 36.3 | **not asserted** |
| ready_rise (V) | 0.48 to 0.68 | schematic | 0.583 to 0.642 | 0.579 to 0.627 | 0.584 to 0.643 | 0.597 to 0.652 | 0.562 to 0.627 |
| ready_fall, lowest, rail falling at up to 50 mV/us (V) | at least 0.45 | schematic | 0.528 | 0.488 | 0.517 | 0.557 | 0.479 |
| ready_hysteresis, lowest (mV) | at least 30 | schematic | 48.9 | 48.8 | 59.3 | 34.8 | 71.0 |
| idle_current (nA) | at most 150 at tt | schematic | 98.1 | | | | |
| limiter_stability (deg) | at least 45 | schematic | 84.7 | 83.2 | 88.8 | 80.0 | 91.5 |
| limiter_knee, 1 mA point (V) | at most 1.80 when cold | schematic | | 1.708 | | 1.673 | |
| limiter_leak_1v0 (nA) | at most 40 at tt | schematic | 12.1 | | | | |
| limiter_leak_0v8 (nA) | at most 10 when hot | schematic | | | 7.06 | | 5.17 |
| startup_clean, 200 mV (false READY) | 0 | extracted | 0 | 0 | 0 | 0 | 0 |
| startup_clean_1v, both ranges (false READY) | 0 | extracted | 0 | 0 | 0 | 0 | 0 |
| bank_power, range select included (uW) | at most 0.1 when cold | extracted | 0.087, printed only | 0.029 | 0.339, printed only | 0.033 | 0.364, printed only |
| trim_switch_drop, code 7 (mV) | at most 1 when cold | extracted | | 0.941 | | 0.893 | |
| bank_switch_drop, code 7 (mV) | at most 1 when cold | extracted | | **4.03** | | **4.58** | |
| stress_pair, 1 V, both ranges (V) | at most 1.95 | extracted | 1.815 | **2.033** | 1.713 | **2.001** | 1.700 |
| stress_body, 1 V, both ranges (V) | at most 0.3 | extracted | **0.751** | **0.787** | **0.690** | **0.782** | **0.693** |
| range_switch_leak, printed only (nA) | at most 20 | extracted | **34.2** | 2.06 | **625** | **21.9** | **851** |
| range_short_leak (nA) | at most 200 | extracted | 0.45 | 0.027 | 8.50 | 0.008 | 21.2 |
| switch_leak_share, worst off switch against its group (%) | at most 2 | extracted | **7.91** | 0.48 | **208** | **6.21** | **274** |
| inplace_agreement (%) | at most 10 at tt | extracted | 5.1 | | | | |
| vout_model, 200 mV, 1 uA (V) | | model | 0.792 | 0.797 | 0.599 | 0.719 | 0.561 |
| model_agreement, model against the transistors (mV) | at most 30 | model and extracted | 25.0 | 11.3 | 20.6 | 16.8 | **31.6** |
| vout_model, 300 mV, 10 uA (V), printed only | | model | 1.125 | 0.985 | 0.950 | 0.853 | 0.895 |
| code_choice_low, printed only (codes) | at most 1 | model and extracted | **2** | 0 | 0 | 0 | **not measured** |
| code_choice_high, printed only (codes) | at most 1 | model and extracted | 0 | 0 | 1 | 0 | 1 |
| off level, 200 mV, 1 uA (V), no row | -0.25 to -0.40 in the plan | extracted | -0.496 | -0.489 | -0.451 | -0.466 | -0.440 |
| off level to -0.25 V, 200 mV (us), no row | at most 2 in the plan | extracted | 0.88 | **2.68** | 0.68 | **4.48** | 0.58 |
| range select's draw, 200 mV (nW), no row | 20 in the plan | extracted | 96.4 | **22.9** | 259 | 15.5 | 364 |

READY's fall holds for a rail that falls at up to 50 mV/us, as on the detector deck's
brown-out. When the carrier stops, the rail falls faster than the load alone takes it.
With a 1 uA load (tt, 200 mV, low range, code 6) it falls at 113 to 70 mV/us from 0.6 to
0.45 V, and READY falls with the rail at 0.34 V, below 0.45 V. With a 10 uA load (tt,
300 mV, high range, code 7) READY does not fall before the rail is nearly empty (0.12 V
after a loss of 10 us), and it still reads as asserted, with the rail below 0.48 V, until
1.1 us after the carrier has returned. These come from development runs on commit d17629f
of rect's transient deck with the carrier switched off (extracted multiplier,
doc/failures.md, READY on a carrier loss). The model's READY falls at the detector's
slow-ramp fall at any rate, so on a carrier loss it falls earlier than the transistors'
READY.

The multiplier's own configuration, signoff/multiplier.toml, passes (SIGNOFF PASS): no DRC
error in Magic or KLayout, LVS matched (91 devices, 15 ports), and trim_switch_drop
0.941 mV at ss_cold and 0.893 mV at fs_cold on the extracted multiplier alone.

### Schematic against extracted

The rows that the specification judges on extracted transistors, from the sign-off run of
the schematic of commit ae2c067 (with estimated wire loads) and from the sign-off run above
(extracted multiplier):

| Row | Origin | tt | ss_cold | ff_hot | fs_cold | sf_hot |
|---|---|---|---|---|---|---|
| vout_low (V) | schematic | 0.776 | 0.794 | 0.593 | 0.713 | 0.538 |
| | extracted | 0.767 | 0.785 | 0.579 | 0.702 | 0.530 |
| vout_high (V) | schematic | 1.059 | 0.947 | 0.175 | 0.816 | 0.768 |
| | extracted | 1.057 | 0.940 | 0.176 | 0.809 | 0.793 |
| efficiency (%) | schematic | 6.21 | 18.97 | 6.32 | 25.20 | 3.69 |
| | extracted | 6.14 | 18.85 | 6.20 | 24.93 | 3.65 |
| startup (us) | schematic | 19.2 | 30.0 | not asserted | 26.7 | not asserted |
| | extracted | 19.7 | 32.0 | not asserted | 36.3 | not asserted |
| model_agreement (mV) | schematic | 22.1 | 7.8 | 14.2 | 11.5 | 27.9 |
| | extracted | 25.0 | 11.3 | 20.6 | 16.8 | 31.6 |

Extraction costs 8 to 14 mV of the low range's output and 0.04 to 0.3 points of
efficiency; fs_cold keeps 2 mV over 0.70 V. The pump nodes carry 56 to 71 fF to ground in
the layout against the 20 to 40 fF that the schematic estimated (doc/failures.md, The
multiplier drawn). fs_cold's start takes 9.6 us longer, still inside 40 us. The model sees
about two thirds of what the strays cost the transistors, and model_agreement now misses
at sf_hot by 1.6 mV (doc/failures.md, The model against the extracted multiplier; listed,
with model_agreement_held at the other four corners).

Every native switch of the trim groups and the range bank now swings from VOUT to the off
level, so the hot corners trim: `make sweep` (results/sweep.md, schematic, started warm)
gives 0.589 V at code 0 falling to 0.167 V at code 7 at ff_hot, and 0.551 V at code 0
falling to 0.124 V at code 5 at sf_hot, where the sign-off run of commit 5bea21a, before
the off level, gave a flat 0.128 V at ff_hot at every code. Against that run, the low range
at the hot corners rose from 0.127 and 0.108 V to 0.593 and 0.538 V, and the high range at
sf_hot from 0.167 to 0.768 V, which now holds (both runs on the schematic; 0.579, 0.530
and 0.793 V with the multiplier extracted). The idle bank takes 0.34 to 0.36 uW at the hot
corners (rect, sign-off run, extracted multiplier), down from 6.7 to 7.1 uW in the
`make sweep` of commit 5bea21a.

Still open, each with its attempts in doc/failures.md and its row in signoff/pending:

- vout_high at ff_hot: the model picks code 2, and from an empty output with a CODE pin at
  VOUT the rail stalls at 0.176 V just below the release level (sign-off run, extracted
  multiplier); code 0 gives 0.844 V and code 1 0.865 V started warm (results/sweep.md, on
  the schematic).
- vout_low and function at the hot corners: the ideal ladder with 20 pF pumps peaks at
  0.657 V (ff_hot) and 0.569 V (sf_hot), both below 0.70 V and near READY's rise;
  the IP gives 0.579 and 0.530 V (sign-off run, extracted multiplier; 0.593 and 0.538 V
  on the schematic), 49 and 37 mV under the ideal ladder at the base's 2.3 units (0.628
  and 0.567 V, results/feasibility.md).
- efficiency, out of reach as locked except at fs_cold; results/losses.md tables each loss
  at ss_cold against the ideal ladder.
- the range bank's switch drop, held at 4 to 4.6 mV to keep start-up and the idle bank's
  power (switch_drop deck, sign-off run); device stress at 1 V (rect, sign-off run: 2.03 V
  across the bank's PMOS at VOUT at the cold corners at the low range, and forward body
  bias in the first 0.1 us at every corner).
- model_agreement at sf_hot, 31.6 mV against 30 with the multiplier extracted.
- vout_low and startup at typical transistors and 70 C, which no locked corner covers
  (the project rows vout_low_tt_70c and startup_tt_70c): at the trim rule's code 1 the rail
  settles at 0.643 V and READY comes at 46.7 us (rect in the CI run of commit 2f83497,
  extracted multiplier). The ideal ladder there peaks at 0.717 V with 20 pF pumps
  (results/feasibility.md), and the off trim groups, the range bank, the rail's loads and
  extraction cost the IP more than that margin.
- the off level (-0.41 to -0.60 V at 200 and 300 mV, -0.46 to -0.69 V at 1 V, rect in the
  sign-off run of commit ae2c067, schematic), its time at the cold corners and range
  select's draw at ss_cold, against the plan's figures.

The unit I_S of each diode moves 71 to 557 times from fs_cold to sf_hot (`make spread`,
results/unit_spread.md, schematic, made on the previous multiplier), which is why the hot
corners' best width lies at the base while fs_cold needs code 7.

Away from the five corners but inside the specification's 0 to 70 C, `make crossings`
(results/crossings.md, schematic, made on the previous multiplier) finds the detector
without a fall on the brown-out at sf at 0 C and short of hysteresis at fs at 70 C. Both
are to be mended when the detector is rebuilt, and stand in signoff/pending.

### Records outside CI

| Record | Run | What it shows |
|---|---|---|
| results/sweep.md | `make sweep`, schematic | output and efficiency at every code, five corners, both ranges; the model's code against the transistors' best |
| results/feasibility.md | `make feasibility`, kit natives with ideal capacitors | the ideal ladder's best against width with 7, 14 and 20 pF pumps, the targets of vout_low_ff_hot and vout_low_sf_hot, and typical transistors at 70 C |
| results/losses.md | `make losses`, schematic at ss_cold, code 7 | each loss in microwatts against the ideal ladder at the same width |
| results/brownout.md | `make brownout`, schematic at sf_hot | a dip to ground and back: the off level stays below -0.34 V, HOLD re-holds the lines and releases them, and the rail recovers to 0.5 V in 32 us |

## Layout

The multiplier is drawn, 823 um by 328 um (0.27 mm^2), by layout/multiplier.tcl, one Magic
script that reads each device's size and nets from cells/multiplier.spice and places and
wires that one block with the kit's device generators (`make layout`):

- a row of devices, stage by stage: each diode as one array of 31 fingers of 0.8 units at
  L = 0.9 um between 32 strips, its common terminal on the even strips and its groups on
  the odd ones, two fingers a strip, in the order G2 G1 G2 G0 G2 G1 G2 B G2 G1 G2 G0 G2 G1
  G2 B, so that G2, G1 and G0 share one centroid and the base's two-finger strip sits in
  the middle (its third finger ends the row); then the diode's three trim switches, its
  range diode (8 fingers), range switch and short, each in its own guard ring;
- below the row, a channel of metal 3 tracks for every source and drain net, each strip
  dropping to its net on metal 2; above it, a channel for the lines B0 to B2, BN0 to BN2, R,
  RN and RNP, each switch's gate rising to its line beside its ring;
- the pump and storage capacitors above (4 x 4 units of 25 um, 20.0 pF each) and the range
  capacitors below (6 x 6 units of 24.65 um, 43.8 pF each), MIM unit arrays with the
  bottom plate on RF (pumps) and GND (storage), each top plate strapped on metal 4 to its
  track.

![The multiplier](doc/multiplier_layout.png)

![The fourth stage: D8, its trim switches, range diode, range switch and short](doc/multiplier_stage4.png)

layout/extract.tcl reads the GDS back, flattens it and extracts it with Magic, capacitance
only, and tools/merge_parallel.py merges the 810 extracted fingers and units into the
schematic's 91 devices with their names, keeping every extracted capacitance
(build/extracted/multiplier_merged.spice). Every bench that holds the multiplier simulates
that netlist: signoff/pico_doubler.toml and signoff/multiplier.toml name it as the
multiplier's extracted view, and signoff matches it against the schematic and its own
extraction. signoff/multiplier.toml (kind analog) runs Magic's and KLayout's DRC, LVS by
netgen against cells/multiplier.spice, the extraction, one row on the multiplier alone
(trim_switch_drop at the cold corners) and the planted layout fault,
tests/faults/layout_slot_table.patch, a slip in the interdigitation table that LVS must
catch. `make layout-png` draws the two pictures above from the GDS.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| RFIN | in | 0.2 to 1.0 V peak, 10 MHz | carrier, from a 50 ohm source |
| VOUT | out | 0.6 to 1.9 V | rectified rail, 20 pF external capacitor |
| GND | | 0 V | ground and substrate |
| READY | out | GND or VOUT | rail usable |
| CODE0, CODE1, CODE2 | in | GND or VOUT | width trim, static, set to the code that the trim rule picks at the temperature of use (see Real-number model), since a code picked at 0 C or 70 C can leave the rail below READY's rise at the other end |
| RANGE | in | GND or VOUT | 0 for 1 uA, 1 for 10 uA, static |

## Real-number model

model/pico_doubler_model.sv is a real-number SystemVerilog model of the IP for the chip's
own simulations. It steps the carrier in 32 time steps a cycle on its clock and holds the
multiplier's eight nodes as reals. Each diode follows i = I_S (exp(v / n phi_t) - 1) with its
own I_S and n, integrated exactly over a time step between the capacitances of its two
nodes, so the pump capacitors' droop from every diode's forward and reverse charge is
part of the solution. The pump nodes take the carrier through C_P / (C_P + C_stray), the
output node is charged by the net current into its capacitance less the load and the
current that limiter, detector and range select draw at that rail level (the limiter's
clamp is the steep end of that table), and READY rises at the detector's rise and falls at
its fall.

| Port | Direction | Type | Function |
|---|---|---|---|
| clk | in | logic | model time step, 1/32 of a carrier cycle |
| rst_n | in | logic | empties every node while low |
| vpk | in | real | carrier peak at the pin (V) |
| iload | in | real | load current (A) |
| code | in | logic [2:0] | width trim |
| range_hi | in | logic | RANGE |
| vout | out | real | VOUT (V) |
| ready | out | logic | READY |

The parameters of one corner are read from the file given by
`+pico_doubler_params=FILE`, one item a line: `temperature`, `rise`, `fall`, `output`
(capacitance at VOUT with its 20 pF), `store K C`, `pump RANGE K C_P C_STRAY`,
`diode RANGE CODE D I_S N` and `idle V I` (rail current against level). An unknown,
garbled or missing item stops the simulation, as does a code whose diodes are not in the
file. rect writes the file of its run as model_parameters.txt in its run folder.

Every parameter comes from block runs at the same corner inside rect: the detector's
thresholds from a slow ramp, the rail current from a DC sweep of limiter, detector and
range select, the node capacitances from AC runs at the carrier on the extracted
multiplier (so the model takes the layout's strays at each corner), and each diode's I-V in
place at its own levels for every code, with the switch lines held at the levels that
range select gives them at that rail. I_S and n are fitted so that the sine law gives
the same mean and fundamental current as the diode's I-V under the swing that the model
itself puts across that diode, and the fits follow the model's operating points for three
rounds. The native's reverse current grows as the stage levels fall and the range
switches take their drive from the rail, so the ladder is characterised at the output level
that the model finds, searched from 0.3 V by the secant method. At the low range this keeps
the level that a start from empty reaches; in the high range at the hot corners it does not
(see the results below). At the low range the idle range bank is held still and left
out of the model.

The trim rule takes the code with the highest model output at the range's load (200 mV
at 1 uA, or 300 mV at 10 uA). A code holds at the temperature at which the rule picked it,
so CODE must be the code that the rule picks at the temperature of use. A code picked at
one end of 0 to 70 C can leave the rail below READY's rise at the other end. At 200 mV,
1 uA and the low range from empty, ff at 0 C with ff_hot's code 0 settles at 0.616 V and
never asserts READY, where code 5, the rule's pick at 0 C, gives 0.774 V and READY at
21.4 us. sf at 0 C with sf_hot's code 0 asserts READY only after 91.1 us, and the typical
part at 70 C with its code 6 from 27 C holds 0.349 V and never asserts READY (rect, with
the code set where it is not the rule's, development runs on commit d17629f, extracted
multiplier).

rect simulates the transistors at the rule's code, prints code, vout_model and model_error
(model against the transistors, in mV), and says in its log which figures come from the
model. The code_sweep bench runs the transistors at the model's code and its neighbours,
going further only while the output still rises, and prints code_error for the two
stretch rows.

tests/model/pico_doubler_model_tb.sv is the model's self-checking testbench under Icarus:
known answers of the closed-form sine law for equal diodes (within 1 mV), READY's
hysteresis on a slow carrier ramp both ways, and a start from an empty output that must
settle where a start from above does. It fails on any unknown output. `make test` runs it
with the unit tests.

## Running it

You need ngspice, Icarus Verilog, Magic, Netgen, KLayout, Python 3 with NumPy and pytest,
GNU make, the sky130A kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command, which runs the benches at the
corners and holds each figure to its limit. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Run the first condition (200 mV peak, 1 uA, low range) at tt, from an empty output:

    make first

Draw, extract and merge the multiplier (needed before any bench):

    make layout

Run the tests and the whole sign-off of both configurations, signoff/multiplier.toml and
signoff/pico_doubler.toml, as CI does (it runs `make layout` first):

    make check

signoff 1.6c reads each entry of a row's out_of_reach as the file of an attempt's record.
The locked vout_low and efficiency rows hold their records as prose, so vout_low is an
error and the efficiency row, whose first record is longer than a file name may be, stops
the spec check with OSError 36 after every run is made; the rows after it are not judged
and the faults check finds no clean run to compare with. These stand in signoff/pending as
'tool:' rows. `make check` then runs tools/unjudged_rows.py, which reads signoff's own
status of every row from build/signoff/pico_doubler/spec/table.md and of each planted
fault's row from the fault's own report, and fails on an unmet row that signoff/pending
does not list or on a fault whose row does not fail under it. It judges no figure itself.

`make test` runs the unit tests of the project's own measurements alone. Six targets
remake the records in results/, outside CI:

| Target | Record | Content |
|---|---|---|
| `make feasibility` | results/feasibility.md | ideal-capacitor ladder of the kit's natives against width at the five corners and at typical transistors at 70 C, checked against the kit's measured device facts |
| `make sweep` | results/sweep.md, results/trim_codes.json | output and efficiency of the whole IP against the eight codes at the five corners in both ranges, each corner's code of highest output, and the model's code beside it |
| `make spread` | results/unit_spread.md | unit I_S and n of every diode at its own source level at the five corners, and the range bank joined at RANGE 1 |
| `make crossings` | results/crossings.md | the shortest bench of each block at ss and fs at 70 C, sf at 0 C, the high range started from 0 V when cold, and idle when hot |
| `make losses` | results/losses.md | each loss of the first condition at ss_cold, code 7, in microwatts against the ideal ladder at the same width |
| `make brownout` | results/brownout.md | a dip of the rail to ground and back at sf_hot, with the off level and the lines' states |

`make sweep` took about 75 minutes on four jobs beside a sign-off run on the other four cores; on eight cores `make crossings` takes about 6 minutes, `make brownout` about 8 and `make spread` about 2.

| Path | Content |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top cell pico_doubler |
| layout/ | the multiplier's layout script and its extraction script |
| model/ | the real-number model and the run that rect's trim rule drives |
| benches/ | the rect, code_sweep and feasibility command benches and the detector, idle, limiter_loop, limiter_knee, switch_leak, switch_drop and brownout decks |
| measure/ | the benches' own measurements: diode fits, in-place bias plan, decks, settling, the trim rule and the model's runs, waveforms, amplitude |
| tools/ | generators of the records in results/ and of the recorded test cases, merge_parallel.py for the extracted multiplier, layout_png.py for the layout's pictures, and unjudged_rows.py, the stand-in for the rows that signoff 1.6c leaves unjudged |
| signoff/ | the sign-off configurations (the whole IP, and the drawn multiplier), the locked limits and the pending list |
| tests/ | unit tests, test cases and planted faults |
| doc/ | the design review, the design failures met and the layout's pictures |
