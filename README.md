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

This is the first cut of the whole circuit: every block is transistors, simulated from the
schematic with estimated wire loads. Nothing is drawn yet.

## Results

Schematic figures at the five corners. The rect rows come from
`signoff sim signoff/pico_doubler.toml rect --corner CORNER`, the others from
`signoff sim signoff/pico_doubler.toml detector idle limiter_loop limiter_knee`, on this tree. The
last three limiter rows are the project's own, from the limiter's budget. The code
is fixed at 7 at every corner (see below). Detector figures are the worst of 30 mismatch
samples. A figure in bold misses its row, and "no settled run" means the bench stopped
because the output was still moving after 100 us.

| Row | Limit | tt | ss_cold | ff_hot | fs_cold | sf_hot |
|---|---|---|---|---|---|---|
| function (READY at the end) | 1 | 1 | 1 | **0** | no settled run | no settled run |
| vout_low, 200 mV, 1 uA (V) | at least 0.70 | 0.733 | **0.660** | **0.250** | no settled run | no settled run |
| vout_high, 300 mV, 10 uA (V) | at least 0.70 | no settled run | **0.158** | **-0.115** | no settled run | **-0.102** |
| efficiency, 200 mV, 1 uA (%) | at least 20 | **11.8** | 24.5 | **1.6** | no settled run | no settled run |
| vout_limit, 1 V, both ranges (V) | at most 1.90 | 1.805 | **1.907** | 1.622 | 1.825 | 1.677 |
| startup (us) | at most 40 | 17.5 | **51.8** | **not asserted** | no settled run | no settled run |
| ready_rise (V) | 0.48 to 0.68 | 0.536 to 0.623 | 0.498 to 0.581 | **0.601 to 0.711** | **0.427 to 0.509** | **0.695 to 0.848** |
| ready_fall, lowest (V) | at least 0.45 | 0.493 | **0.405** | 0.564 | **0.366** | 0.624 |
| ready_hysteresis, lowest (mV) | at least 30 | 34.2 | 61.3 | 36.2 | 36.8 | 70.6 |
| idle_current (nA) | at most 150 at tt | 78.9 | | | | |
| limiter_stability (deg) | at least 45 | 73.1 | 72.7 | 74.9 | 69.0 | 79.0 |
| limiter_knee, 1 mA point (V) | at most 1.80 when cold | 1.626 | 1.733 | 1.484 | 1.680 | 1.538 |
| limiter_leak_1v0 (nA) | at most 40 at tt | 4.8 | | | | |
| limiter_leak_0v8 (nA) | at most 10 when hot | | | 3.2 | | 2.1 |
| model_agreement | at most 30 mV | model not built | | | | |

At tt the output row and the start-up row hold, and efficiency is 11.8 %. The kit's native
is out of weak inversion at zero bias at tt and above, and an ideal ladder of it reaches at
most 17 % at 0.70 V at tt, so the efficiency row may be out of reach there. Every row that
is still open is listed with its reason in signoff/pending, which CI prints.

Until the real-number model picks the code at each corner, the code is fixed at 7, the
code of highest output in `make sweep-tt` (results/sweep_tt.md, schematic, 0.733 V at
11.8 %). The output was still rising at code 7 there. `make spread`
(results/unit_spread.md, schematic) measures the unit I_S of every diode at its own source
level: it moves 91 to 397 times from fs_cold to sf_hot, so the trim's span of 8 does not
cover it. The hot corners therefore run far wider than their best width.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| RFIN | in | 0.2 to 1.0 V peak, 10 MHz | carrier, from a 50 ohm source |
| VOUT | out | 0.6 to 1.9 V | rectified rail, 20 pF external capacitor |
| GND | | 0 V | ground and substrate |
| READY | out | GND or VOUT | rail usable |
| CODE0, CODE1, CODE2 | in | GND or VOUT | width trim, static |
| RANGE | in | GND or VOUT | 0 for 1 uA, 1 for 10 uA, static |

## Running it

You need ngspice, Python 3 with NumPy and pytest, GNU make, the sky130A kit under
`$PDK_ROOT`, and `signoff`, the project's sign-off command, which runs the benches at the
corners and holds each figure to its limit. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Run the first condition (200 mV peak, 1 uA, low range) at tt, from an empty output:

    make first

Run the tests and the whole sign-off, as CI does:

    make check

`make test` runs the unit tests of the project's own measurements alone. `make sweep-tt`
and `make spread` remake the two records in results/.

| Path | Content |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top cell pico_doubler |
| benches/ | the rect command bench and the detector, idle, limiter_loop and limiter_knee decks |
| measure/ | the bench's own measurements: diode fit, in-place bias plan, waveforms, amplitude |
| tools/ | generators of the records in results/ and of the recorded test cases |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, test cases and planted faults |
| doc/ | the design review and the design failures met |
