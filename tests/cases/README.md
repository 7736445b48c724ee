# Test cases

| File | What it holds | Made by |
|---|---|---|
| ramp_dc.txt, ramp_tran.txt | a resistor ramp written in ngspice's wrdata layout | written for the reader's tests |
| ready_dead_rail_ff_hot.txt | a start-up at ff_hot that never lifts VOUT past 0.14 V, with READY following half of it | rect at ff_hot, 200 mV, 1 uA, code 7, 7 pF pumps; `tools/cut_trace.py transient.txt 20` |
| ready_early_ff_hot_1v.txt | READY following VOUT up from below 0.45 V and staying high | rect at ff_hot, 1 V, high range, no load, code 7, 7 pF pumps; `tools/cut_trace.py transient.txt 12` |
| ready_clean_tt.txt | a clean start-up, READY at about 17.5 us | rect at tt, 200 mV, 1 uA, code 7, 14.1 pF pumps; `tools/cut_trace.py transient.txt 20` |
| model/equal_diodes.txt | model parameters of eight equal diodes on 10 nF, four diode sets in both ranges, for the sine law's known answers | written for the tests |
| model/ladder.txt | model parameters of eight equal diodes on 20 pF, for the hysteresis ramp and the start from empty | written for the tests |
| model/garbled.txt, model/missing_diode.txt | parameter files with a line short of a field and with a diode left out | written for the tests |
| stress_pair.txt | terminal levels of one NMOS and one PMOS at three time points in ngspice's wrdata layout, with a known worst pair and forward body bias | written for the tests |

The three start-ups are schematic runs of the whole IP, cut to every nth row so that each
file stays near 100 kB.
