# pico-doubler

pico-doubler is the energy-harvesting rectifier at the front of a battery-less wearable
sensor chip on SKY130. It turns a 10 MHz carrier of 200 mV peak into a supply rail of at
least 0.70 V at a 1 uA load. Four doubler stages are fed in parallel from one RF rail, and
each of the eight diodes is a diode-connected 3.3 V native NMOS
(sky130_fd_pr__nfet_03v3_nvt) built as a unit array. A base group is always on, three
binary groups follow a 3-bit width code, and a range bank with pump capacitors of its own
serves the 10 uA range. A shunt limiter keeps the rail below 1.9 V, and a detector asserts
READY once the rail can be used.

```
            +-------------+   RF   +------------------------------------------+  VOUT
 RFIN ------| rf_coupling |--------| multiplier: 4 stages, D1..D8 arrays,      |----+------+---------+
 (50 ohm)   +-------------+        | low and range pump nodes, storage caps    |    |      |         |
                                   +------------------------------------------+ +-------+ +----------+
 CODE[2:0], RANGE --> range_select --> B[2:0], BN[2:0], R, RN ------^            |limiter| | detector |--> READY
                                                                                +-------+ +----------+
```

Every block is transistors, simulated from the schematic with estimated wire loads, and a
real-number SystemVerilog model of the whole IP sets the trim code. Nothing is drawn yet.

## Results

Figures at the five corners from `signoff run signoff/pico_doubler.toml` on this tree (the
CI run), from the schematic unless the row says model. The rect rows start from an empty
output with the code that the model's trim rule picks at each corner, shown in the first
row. At sf_hot the start from empty is still rising at 200 us, so its output and efficiency
come from a run started at the model's node levels, and its READY figures from the start
from empty. Detector figures are the range or the worst of 30 mismatch samples. A figure
in bold misses its row.

| Row | Limit | tt | ss_cold | ff_hot | fs_cold | sf_hot |
|---|---|---|---|---|---|---|
| code from the model, low and high range | | 6 and 7 | 7 and 7 | 0 and 0 | 7 and 7 | 0 and 0 |
| function (READY at the end) | 1 | 1 | 1 | **0** | 1 | **0** |
| vout_low, 200 mV, 1 uA (V) | at least 0.70 | 0.767 | 0.790 | **0.127** | 0.711 | **0.108** |
| vout_high, 300 mV, 10 uA (V) | at least 0.70 | 1.029 | 0.923 | **0.142** | 0.787 | **0.167** |
| efficiency, 200 mV, 1 uA (%) | at least 20 | **5.87** | **18.72** | **0.67** | 25.16 | **0.48** |
| vout_limit, 1 V, both ranges (V) | at most 1.90 | 1.654 | 1.755 | 1.510 | 1.715 | 1.570 |
| startup (us) | at most 40 | 20.5 | 27.9 | **not asserted** | 20.2 | **not asserted** |
| ready_rise (V) | 0.48 to 0.68 | 0.583 to 0.642 | 0.579 to 0.627 | 0.584 to 0.644 | 0.597 to 0.652 | 0.562 to 0.627 |
| ready_fall, lowest (V) | at least 0.45 | 0.528 | 0.488 | 0.517 | 0.557 | 0.479 |
| ready_hysteresis, lowest (mV) | at least 30 | 48.9 | 48.8 | 59.3 | 34.8 | 71.0 |
| idle_current (nA) | at most 150 at tt | 98.1 | | | | |
| limiter_stability (deg) | at least 45 | 84.7 | 83.2 | 88.8 | 80.0 | 91.5 |
| limiter_knee, 1 mA point (V) | at most 1.80 when cold | | 1.708 | | 1.673 | |
| limiter_leak_1v0 (nA) | at most 40 at tt | 12.1 | | | | |
| limiter_leak_0v8 (nA) | at most 10 when hot | | | 7.06 | | 5.17 |
| startup_clean, 200 mV (false READY) | 0 | 0 | 0 | 0 | 0 | 0 |
| startup_clean_1v, both ranges (false READY) | 0 | 0 | 0 | 0 | 0 | 0 |
| bank_power (uW) | at most 0.1 when cold | | 0.042 | | 0.053 | |
| range_switch_leak, printed only (nA) | at most 20 | **236** | **32** | **1632** | 10.9 | **3114** |
| range_short_leak, printed only (nA) | at most 200 | **850** | **204** | **3043** | 83 | **4678** |
| inplace_agreement (%) | at most 10 at tt | 6.9 | | | | |
| vout_model, 200 mV, 1 uA (V, model) | | 0.794 | 0.800 | 0.128 | 0.722 | 0.112 |
| model_agreement, model against schematic (mV) | at most 30 | 27.2 | 10.1 | 0.45 | 10.6 | 3.5 |
| vout_model, 300 mV, 10 uA (V, model), printed only | | 1.108 | 0.967 | 0.924 | 0.817 | 0.792 |
| code_choice_low, printed only (codes) | at most 1 | **2** | 0 | 0 | 0 | 0 |
| code_choice_high, printed only (codes) | at most 1 | 0 | 0 | **no settled run** | 0 | 0 |

In the same run the model agrees with the schematic within 30 mV at the first condition at
every corner, hot corners included, reading high by 10 to 27 mV at tt and the cold corners.
In the high range at ff_hot and sf_hot the model settles at a level that holds itself up
(0.92 and 0.79 V, model), which the transistors never reach from an empty output, and the
code_sweep run at ff_hot in the high range stops because a neighbour's output does not
settle; doc/failures.md gives both. At tt code_sweep finds the schematic's optimum two codes
below the model's and 5 mV higher, on a flat top.

The cold corners and tt hold every row but efficiency, which holds at fs_cold only. An
ideal-capacitor ladder of the kit's native (`make feasibility`, results/feasibility.md,
kit devices with ideal capacitors) never reaches 0.70 V
at 200 mV at ff_hot or sf_hot, and at tt its best efficiency at 0.70 V is 17.9 %, so
those rows are out of reach with this diode. At ss_cold the trim rule takes the widest
code, where the output still rises, and every arrangement that gives fs_cold 0.70 V has
left ss_cold below 20 %. doc/failures.md gives the attempts, and signoff/pending, which
CI prints, lists every open row.

The two leakage rows hold every node of the multiplier at its level and read the worst
off switch of the range bank. The native switch at N1 has only the stage level as negative
gate drive, so it leaks most. At the low range an idle island of the bank floats to where
its leakage balances, so bank_power, which measures what the idle bank takes from the
carrier, is the row that gates. At the high range the shorts' leakage runs around their
diodes, and vout_high includes it.

The unit I_S of each diode moves 71 to 557 times from fs_cold to sf_hot (`make spread`,
results/unit_spread.md, schematic), against a trim span of 2.3, which is why the hot corners run
far wider than their best width.

Away from the five corners but inside the specification's 0 to 70 C, `make crossings`
(results/crossings.md) finds the detector without a fall on the brown-out at sf at 0 C and
short of hysteresis at fs at 70 C (schematic). The high range starts from 0 V at every
cold crossing. Both detector faults are listed in
signoff/pending and described in doc/failures.md.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| RFIN | in | 0.2 to 1.0 V peak, 10 MHz | carrier, from a 50 ohm source |
| VOUT | out | 0.6 to 1.9 V | rectified rail, 20 pF external capacitor |
| GND | | 0 V | ground and substrate |
| READY | out | GND or VOUT | rail usable |
| CODE0, CODE1, CODE2 | in | GND or VOUT | width trim, static |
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
range select, the node capacitances from AC runs at the carrier, and each diode's I-V in
place at its own levels for every code. I_S and n are fitted so that the sine law gives
the same mean and fundamental current as the diode's I-V under the swing that the model
itself puts across that diode, and the fits follow the model's operating points for three
rounds. The native's reverse current grows as the stage levels fall and the range
switches take their drive from the rail, so the ladder is characterised at the output level
that the model finds, searched from 0.3 V by the secant method. At the low range this keeps
the level that a start from empty reaches; in the high range at the hot corners it does not
(see the results below). At the low range the idle range bank is held still and left
out of the model.

The trim rule takes the code with the highest model output at the range's load (200 mV
at 1 uA, or 300 mV at 10 uA). rect simulates the transistors at that code, prints code,
vout_model and model_error (model against schematic, in mV), and says in its log which
figures come from the model. The code_sweep bench runs the transistors at the model's code
and its neighbours, going further only while the output still rises, and prints
code_error for the two stretch rows.

tests/model/pico_doubler_model_tb.sv is the model's self-checking testbench under Icarus:
known answers of the closed-form sine law for equal diodes (within 1 mV), READY's
hysteresis on a slow carrier ramp both ways, and a start from an empty output that must
settle where a start from above does. It fails on any unknown output. `make test` runs it
with the unit tests.

## Running it

You need ngspice, Icarus Verilog, Python 3 with NumPy and pytest, GNU make, the sky130A kit under
`$PDK_ROOT`, and `signoff`, the project's sign-off command, which runs the benches at the
corners and holds each figure to its limit. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Run the first condition (200 mV peak, 1 uA, low range) at tt, from an empty output:

    make first

Run the tests and the whole sign-off, as CI does:

    make check

`make test` runs the unit tests of the project's own measurements alone. Four targets
remake the records in results/, outside CI:

| Target | Record | Content |
|---|---|---|
| `make feasibility` | results/feasibility.md | ideal-capacitor ladder of the kit's natives against width at the five corners, checked against the kit's measured device facts |
| `make sweep` | results/sweep.md, results/trim_codes.json | output and efficiency of the whole IP against the eight codes at the five corners in both ranges, each corner's code of highest output, and the model's code beside it |
| `make spread` | results/unit_spread.md | unit I_S and n of every diode at its own source level at the five corners, and the range bank joined at RANGE 1 |
| `make crossings` | results/crossings.md | the shortest bench of each block at ss and fs at 70 C, sf at 0 C, the high range started from 0 V when cold, and idle when hot |

On eight cores `make sweep` takes about 45 minutes, `make feasibility` and `make crossings` about 6 minutes each, and `make spread` about 2.

| Path | Content |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top cell pico_doubler |
| model/ | the real-number model and the run that rect's trim rule drives |
| benches/ | the rect, code_sweep and feasibility command benches and the detector, idle, limiter_loop, limiter_knee and switch_leak decks |
| measure/ | the benches' own measurements: diode fits, in-place bias plan, decks, settling, the trim rule and the model's runs, waveforms, amplitude |
| tools/ | generators of the records in results/ and of the recorded test cases |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, test cases and planted faults |
| doc/ | the design review and the design failures met |
