# Design failures

Each note gives what failed, its cause and the fix. Figures come from schematic runs of the
benches named beside them.

## Output margin at tt with 7 pF pump capacitors

A sweep of the eight codes at tt alone (the first form of `make sweep`) with 7 pF pump capacitors (59 um by 59 um) gave 0.7079 V at code 7 and
11.5 %, with the output still rising at the widest code. That left 8 mV over the
specification's 0.70 V before any extraction loss. The droop of four pumps at 1 uA and
10 MHz is about 14 mV each at 7 pF, and the diode arrays' own capacitance divides the
carrier further at small pumps. The pumps were doubled to 13.8 pF (83 um by 83 um): the
same sweep now gives 0.7329 V at code 7 and 11.8 %, and READY 4 us sooner. Efficiency
moved by 0.3 points only, since larger pumps buy output, not efficiency. To keep the MIM total at
the plan's 320 pF, the range pump capacitors went from 55.8 to 51.2 pF, which droop about
20 mV at 10 uA.

## READY counted on a dead rail

rect first judged READY against half of VOUT alone. At ff_hot the first condition left
VOUT near 0.11 V (rect on the schematic, 7 pF pumps), READY followed at 0.06 V, and the bench printed ready = 1, so the
function row passed on a rail that could power nothing. READY now counts as asserted only
with VOUT at 0.45 V or more and READY at 70 % of VOUT or more, and a final assertion that
begins below 0.48 V is a false assertion. The recorded start-ups in tests/cases hold the
dead rail, an early assertion that stays high, and a clean start.

## Diodes characterised away from their operating levels

The first characterisation drove each stage as a pair of diodes in series, with the lower
node held at k/4 of the output instead of (k-1)/4 and stage 1 swept below ground, so the
clamp diodes were fitted at the wrong body bias. Each diode now has a multiplier copy of
its own in which every ladder node is forced: the diode's source sits at its operating
level, the side that moves in operation is the side that is swept, every other diode but
the bottom clamp sees no bias, and the current is read at the diode's cathode.

## Detector thresholds read on too fast a ramp

The detector deck ramped 0.9 V in 200 us. In runs of the deck at tt with nominal devices
and the ramp times edited, halving the rate moved the rise by 3.3 mV and
the fall by 3.4 mV at tt, and the thresholds lay about 9 mV from those of a 3.2 ms ramp,
because the current-starved threshold stage lags the rail. The deck then ramped 0.9 V in
1.6 ms, where halving the rate moved the rise by 1.4 mV and the fall by 1.1 mV. The
hysteresis read on the slow ramp was 43 mV at tt with nominal devices, against 58 mV on the
fast one. The present deck ramps slowly only through the thresholds (0.40 to 0.72 V in
1.5 ms), and its header gives the halved-ramp figures for the present detector.

## Ideal wire in the RF coupling

The rail from the pad to the pump capacitors was a 0.5 ohm ideal resistor. It is now the
kit's met4 resistor, 100 um by 10 um (0.46 ohm).

## Unit spread against the trim's span

`make spread` (results/unit_spread.md) measures the unit I_S of every diode at its own
source level at the five corners. It moves 91 times (D1) to 397 times (D6) from fs_cold to
sf_hot, and the fitted n moves from 1.2 to 4.1, so the native leaves weak inversion at the
hot corners. The trim spans 8, so it does not cover the spread. With code 7 fixed, the
first condition is far from each corner's best width at the hot corners. The rows that
this costs are listed in signoff/pending. The arrays now span 11 to 25 units (2.3), and the
remade record gives 71 (D1) to 557 (D8); see the notes on the corners below.

## High range does not start

At 300 mV and 10 uA the output never rises at any corner (0.158 V at ss_cold, below zero
at tt, ff_hot and sf_hot, schematic runs of rect). Every switch gated from the rail is off
while the rail is low, so the base groups alone face the 10 uA sink, and the range
switches at N1 and N2 are LVT NMOS whose gate drive at their stage level carries far less
than 10 uA at the cold corners. The switches at N1 to N3 are now natives at L = 0.9 um,
which keep their drive with the body effect at their stage level, the switch at GND is an
LVT NMOS and the one at VOUT an LVT PMOS. The sign-off run (rect on the schematic, from
empty, code 7) now gives 0.923 V at ss_cold and 0.787 V at fs_cold at 300 mV and 10 uA,
and the high range starts from 0 V at the cold corners in `make crossings`. At the hot corners it still
fails; see below.

## Output limit at ss_cold in the high range

At 1 V input in the high range, rect at ss_cold reads a highest output of 1.907 V against
the specification's 1.90 V, although the limiter_knee deck (schematic) gives 1 mA at 1.73 V there.
Read from the circuit, the likely cause is that the shunt gate is fed through the 40 Mohm
pull-down and a 25 fF lead capacitor, so it follows the mean of the rail and not the
start-up edge. A 160 fF feed-forward capacitor from VOUT to the gate now carries
the edge and the charge packets, the pull-down went from 40 to 10 Mohm, and the shunt from
100 to 500 um. With code 7, rect at 1 V gives at most 1.788 V at ss_cold in the high range
(schematic, 20 us window), and the limiter_loop deck keeps at least 80 degrees with the
shunt at up to 5 mA.

## Output at the other corners with code 7

With the code fixed at 7, rect on the schematic gives 0.660 V and READY at 51.8 us at
ss_cold, a rail stalled at 0.25 V at ff_hot, and no settled output within 100 us at
fs_cold and sf_hot. Code 7 is the widest setting, chosen at tt. At the hot corners the
native is far stronger and far from exponential (n of 2.1 to 4.1 in the spread record),
so the arrays are much wider than their best width there, and at ss_cold the output's
maximum lies at other widths than at tt. Not fixed yet: the arrays, the base and the code
are to be placed by a sweep at the five corners, with the ideal ladder as the analysis
for rows the native cannot reach. The rows are listed in signoff/pending.

## Detector thresholds at the corners

The detector deck with 30 mismatch samples (schematic) gives rises from 0.427 V at
fs_cold to 0.848 V at sf_hot, and falls down to 0.366 V at fs_cold. Its threshold is a
standard NMOS against natives, and the kit's native moves opposite to the standard NMOS
in the fs and sf sections, so the difference doubles the process shift. The same
detector asserts READY before the rail reaches 0.48 V on a 1 V start at ff_hot and
fs_cold (rect on the schematic). The threshold is now a pair of a long standard NMOS on
VOUT and a long LVT NMOS on a 7/9 poly divider tap, whose difference moves 100 to 114 mV
over the corners, with the hysteresis from a quarter-width device that READY switches onto
the standard side. The detector deck with 30 samples gives rises of 0.562 to 0.652 V,
falls down to 0.479 V (sf_hot, slow ramp) and 0.488 V (ss_cold, brown-out), and
hysteresis of at least 34.8 mV (fs_cold).

## READY lifted by a leaky pull-up at a low rail

The first cut of the new detector raised READY above half of VOUT with the rail between
0.1 and 0.22 V at fs_cold and ff_hot (detector deck, nominal devices, a DC sweep of the
rail). Below about 0.25 V the LVT inverters do not invert, and the LVT PMOS of READY's
pull-up leaked more than the pull-down sank. That pull-up is now a standard-threshold
PMOS, and READY stays below half of VOUT from 0.1 V on at every corner.

## Detector current against the cold corners' output

The new detector draws 41 nA at ss_cold and 59 nA at fs_cold with the rail at 0.70 V (idle
deck at that level), against 9 and 5 nA for the first detector, whose native bias starves
when cold. That extra load cost fs_cold about 7 mV: rect at code 7 (schematic, from
0.6 V) fell from 0.703 V to 0.697 V. Two lower-power variants were run on the detector
deck with nominal devices. A divider of four times the resistance saved 13 nA at ss_cold
but let READY fall at 0.367 V on the brown-out at sf_hot, and a bias resistor of twice or
three times the value left READY high through the whole brown-out. The detector was kept,
and the base of every diode array went from 9 to 11 units, which gives fs_cold 0.706 V.

## Idle range bank at the low range

At the low range each range diode is shorted from its DC terminal to its pump node, so it
sees no carrier. The bank still took 0.18 uW at ss_cold and 0.13 uW at fs_cold (rect,
bank_power, code 7, first condition from empty), against a budget of 0.1 uW. Narrowing
the bank's diodes alone did not help (0.19 uW at 10 units, 0.21 uW at 5 units), which
showed that the loss is the carrier charging the range switches' junctions through the
shorts. The bank is now 5 units a diode with every switch at an eighth of its former
width: 0.054 uW at ss_cold and 0.055 uW at fs_cold, and ss_cold's efficiency rose from
18.02 to 18.67 %. With the top shorts below, the sign-off run gives 0.042 and 0.053 uW. The switch at VOUT had first been an LVT PMOS at L = 0.35 um, which
leaks 1 uA at fs_cold when off and let the idle bank rectify through it (in-place fit 302 %
off at fs_cold); at L = 1 um it leaks 0.2 nA. The two PMOS shorts at the top of the bank
had the same fault the other way round: at L = 0.35 um they leaked around D8R in the high
range at fs_cold, where the in-place fit of D8 with the bank joined read 1.87 times its
low-range I_S against 1.20 expected and 57 % off the same devices alone. At 30 um and
L = 1 um they read 1.20 and 12 %, and fs_cold's output at 300 mV and 10 uA rose from 0.783
to 0.787 V (rect on the schematic, code 7). `make spread` now records the joined bank at
every corner (results/unit_spread.md). The bank has since been rebuilt at 6.4 units with
native shorts (see Range bank switches against the drop rule).

## Efficiency at ss_cold under the trim rule

The trim rule takes the code of highest output, and at ss_cold the output is still
rising at the widest code, so ss_cold always runs at full scale. The ideal ladder
(results/feasibility.md) keeps 20 % at ss_cold only up to scale 25.3 with 14 pF pumps,
while fs_cold needs 19.3 for 0.70 V, a window of 6 scale steps before switches,
strays and the detector's current. Seven arrangements were run (rect on the schematic,
code 7, first condition, figures at ss_cold and fs_cold):

| Attempt | Change | ss_cold efficiency | fs_cold output |
|---|---|---|---|
| 1 | arrays of 1 + code units, 13.8 pF pumps | 24.8 % | 0.547 V |
| 2 | arrays of 8 to 22 units, native range switches | 19.1 % | 0.696 V |
| 3 | 20 pF pumps, 45 pF range pumps, wide PMOS shorts at the top | 19.6 % | 0.696 V |
| 4 | 9 to 23 units | 18.97 % | 0.704 V |
| 5 | 11 to 25 units, new detector | 18.02 % | 0.707 V |
| 6 | 5-unit range bank, switches at an eighth | 18.67 % | 0.710 V |
| 7 | top PMOS shorts at 30 um and L = 1 um | 18.72 % | 0.711 V |
| 8 | base of 2.4 units and groups of 3.2, 6.4 and 12.8, a 6.4-unit bank, every switch at the off level (as built) | 18.97 % | 0.713 V |

Every arrangement that gives fs_cold 0.70 V leaves ss_cold below 20 %: switch drops,
wire loads, the idle bank and the detector's 50 nA take about 1.5 points of the ideal
ladder's 20.2 % at scale 25 (attempt 7 is the sign-off run of commit 5bea21a, attempt 8 development runs of rect). The efficiency row at ss_cold stays listed as unmet with its
best figure, and efficiency_held guards fs_cold.

## The low range at the hot corners and at tt

The ideal ladder never reaches 0.70 V at ff_hot (best 0.636 V at scale 4, 14 pF) or at
sf_hot (best 0.543 V at scale 2.3), and at tt its best efficiency at 0.70 V is 17.9 %
(results/feasibility.md). The diode is the kit's native, which leaves weak inversion at
zero bias when hot, so the forward-to-reverse ratio that rectifies the carrier collapses
whatever the width. The arrays that the cold corners need are ten times wider than the
hot corners' best width. rect on the schematic gave ff_hot 0.250 V with arrays of 1 to 8
units (attempt 1 above), 0.093 V with 9 to 23 units (attempt 4), and 0.128 V at ff_hot
and 0.129 V at sf_hot at the best settled code of arrays of 11 to 25 units, whose switches
did not block when hot. With a base of 2.4 units and switches gated to the off level the
hot corners now run near the ideal ladder's best width (see Low range at the hot corners
against the ideal ladder). function, vout_low and startup at ff_hot and sf_hot, and
efficiency at tt, ff_hot and sf_hot, stay listed as out of reach.

## The high range at the hot corners

At 300 mV and 10 uA the ideal ladder with 51 pF pumps reaches 0.967 V at ff_hot (scale 13)
and 0.829 V at sf_hot (scale 9), but only at narrow scales, and the whole IP stays far
below. rect on the schematic at code 0, from 0.6 V, gave ff_hot 0.20 V and sf_hot 0.14 V
with a 10-unit bank, and 0.42 V and 0.19 V with the 5-unit bank, while a 40-unit bank at
code 7 gave sf_hot 0.068 V. From empty with the recorded codes, the sign-off run gives
0.142 V at ff_hot and 0.167 V at sf_hot (code 0 at both). Of 64 to 68 uW taken from the carrier, 33 to 41 uW went into
the range pump capacitors. The likely cause, not yet separated by a run, is that the
zero-gate natives that short or switch the bank conduct microamperes when hot. With the
switches and shorts gated to the off level and a bank of 6.4 units, sf_hot now gives 0.768 V
at the model's code 1; ff_hot gives 0.84 V at code 0 but stalls from empty at the model's
code 2 (see High range at ff_hot from empty).

## 1 V start in the high range at the hot corners

At 1 V input in the high range with code 7, the rail at ff_hot carried 1.0 V of 10 MHz
ripple (0.48 to 1.52 V once settled, rect on the schematic). The likely cause is that the
top diodes conduct in both directions at that swing when hot, so VOUT follows the 45 pF
range pump node in part and the 20 pF output cannot hold it; no run has split the ripple
by path. READY rose while the troughs were still at 0.2 to 0.33 V, which rect flagged as a
false assertion at ff_hot and sf_hot. Raising the limiter's hot knee with a native sink
four times wider lifted it by only 46 mV at ff_hot (limiter_knee deck), which moves the
crests and not the early troughs, so it was not kept. The trim codes of `make sweep` are
narrower at the hot corners in the high range (0 at ff_hot and sf_hot), and with them the
settled ripple is 0.55 V at ff_hot (0.96 to 1.51 V) and 0.56 V at sf_hot, and no false
assertion is flagged at any corner (sign-off run on the schematic). Code 7 at the hot
corners would still show it.

## Detector at the temperature crossings

`make crossings` runs the detector deck with 30 samples at ss and fs at 70 C and at sf at
0 C (results/crossings.md). At ss at 70 C every row holds. At sf at 0 C no sample finds a
fall on the brown-out, and with nominal devices the slow fall comes at 0.436 V. The
nominal trace shows the PMOS mirror's diode node 16 to 200 mV above ground while the rail
goes from 0.44 to 0.70 V, so the LVT side of the pair has little headroom and the pair
hardly resolves; the gain stage then holds Y, and READY, high. At fs at 70 C two samples
give no threshold, and nominal devices give 21 mV of hysteresis and a brown-out fall at
0.418 V. Neither is mended: it needs a load for the pair that leaves headroom at a 0.45 V
rail when the PMOS is slow and cold. Both are listed in signoff/pending.

## Off leakage of the range bank's switches

The switch_leak deck holds every multiplier node at its level for a 0.72 V output and
reads each off switch of the bank. At the low range the worst is the native switch at N1,
whose gate on R = 0 sits only one pump level below its source: 32 nA at ss_cold, 11 nA at
fs_cold, 236 nA at tt and 1.6 to 3.1 uA at the hot corners. At the high range the worst is
the native short of D1R, up to 204 nA at ss_cold and 4.7 uA at sf_hot. Against the plan's
rule of 2 % of a group's current these miss everywhere but fs_cold. They are not mended
and are printed as stretch rows. At the low range the deck counts currents that in
operation only shift the DC level of an idle island of the bank, whose one path to ground
is the LVT switch at GND (1.6 pA at ss_cold), and what the idle bank costs is bank_power,
which holds at the cold corners. At the high range the short's leakage is a real path
around its diode; it is part of the vout_high figures, which hold at tt and the cold
corners. With the lines at the off level the deck holds them at -0.25 V, the upper end of
the plan's window: the shorts then leak at most 21 nA (sf_hot) and range_short_leak gates,
while the native switch at N1 still leaks 34 nA at tt, 22 nA at fs_cold and 0.62 to 0.85 uA
at the hot corners (switch_leak deck at the five corners). In operation the lines sit near
-0.44 V. range_switch_leak stays a listed stretch row, and range_switch_leak_held keeps
ss_cold (2.1 nA), where it holds.

## Off leakage of the trim switches

The plan's rule gives every off switch at most 2 % of its group's current. The switch_leak
deck reads each off trim and range switch with the multiplier's nodes held for rails of
0.3, 0.72 and 1.9 V and the lines at -0.25 V, and leak_share_pct is the worst of them
against its group's mean current at code 7 (a trim group's share of 1 uA, the bank's share
of 10 uA). No row judged that figure until switch_leak_share was added. With the circuits of
commit ae2c067 it gives 7.91 % at tt, 0.48 % at ss_cold, 208 % at ff_hot, 6.21 % at fs_cold
and 274 % at sf_hot (switch_leak deck at the five corners, development runs on the
schematic; tt also in `signoff sim`). At tt the worst are the natives at N2 at L = 0.5 um at
the 0.3 V rail (S4G2 41 nA against 516 nA): their sources sit at 0.15 V, only 0.4 V above
the line, and the 0.5 um bin still conducts there. At fs_cold the worst is the LVT PMOS at
VOUT, off at zero VGS only, and at the hot corners both, with the natives at N1 (already at
L = 0.65 um) at sf_hot.

Attempts, each on a scratch copy with the named switches resized (junctions scaled with
the fingers), switch_leak at the five corners and switch_drop at ss_cold and fs_cold,
development runs on the schematic, none committed:

| Attempt | Change | leak_share_pct, tt / ss_cold / ff_hot / fs_cold / sf_hot (%) | Cost |
|---|---|---|---|
| b | natives at N2 and N3, trim and range, L 0.5 to 0.65 um at three times the width | 0.63 / 0.02 / 99.8 / 6.21 / 18.0 | trim drop 0.894 and 0.767 mV, bank drop 3.97 and 4.48 mV (ss_cold and fs_cold) |
| c | the same natives at L = 0.9 um and five times the width | as b | none gained over b |
| d | the LVT PMOS at VOUT, trim and range, L 0.5 to 1.0 um at twice the width | 7.91 / 0.48 / 208 / 1.91 / 274 | trim drop 0.955 and 0.764 mV; rect at ss_cold and fs_cold: the high range at ss_cold stalls at 0.298 V (0.947 V now), READY at 33.8 us at ss_cold and 33.3 us at fs_cold (30.0 and 26.7 us now), stress_pair 2.060 V at ss_cold (2.042 V now) |
| e | b and d together | 0.35 / 0.02 / 29.2 / 1.91 / 18.0 | trim drop 0.959 and 0.764 mV, bank drop 3.96 and 4.45 mV |
| f | e with the range natives at L = 0.65 um and their present width | | bank drop 6.58 and 12.4 mV |
| g | e without the range natives (trim natives at N2 and N3 and every PMOS at VOUT) | 1.66 / 0.10 / 30.4 / 1.91 / 41.5 | rect at ss_cold and fs_cold: the high range at ss_cold stalls at 0.292 V (0.947 V now), READY at 41.4 us at ss_cold and 35.7 us at fs_cold (30.0 and 26.7 us now) |
| h | d on the trim PMOS only (S8G0 to S8G2), S8R as now | 7.91 / 0.48 / 208 / 1.91 / 274 | rect at ss_cold and fs_cold: the high range at ss_cold stalls at 0.304 V, READY at 33.9 and 33.4 us |
| i | b on the trim natives only (S4G0 to S7G2), the range natives as now | 1.66 / 0.10 / 99.8 / 6.21 / 41.5 | the spec check of a sign-off run of the attempt (its faults check stopped): the low range at code 0 falls to 0.584 V at ff_hot and 0.533 V at sf_hot (0.593 and 0.538 V now), model_agreement 32.65 mV at sf_hot (27.9 mV now, at most 30), READY at 34.1 us at ss_cold (30.0 us now); efficiency 18.96 % at ss_cold, vout_high 0.947 V at ss_cold, trim drop 0.894 and 0.770 mV |

Attempts d, g and h, whose costs were run in rect at ss_cold and fs_cold, each lose
vout_high at ss_cold, which holds now, and g also startup there. Every one of them doubles
the trim PMOS at VOUT, and h changes nothing else, so the high range's start from empty at
ss_cold is marginal against the load that those switches put on VOUT; why it stalls near
0.3 V was not traced. Attempt i keeps the PMOS and lengthens only the trim natives at N2
and N3; it meets the rule at tt (the worst left there is the range switch S4R, 1.66 %) and
holds every cold-corner row that holds now, but at the hot corners, where code 0 leaves
every group off, the output falls 5 to 9 mV and model_agreement misses at sf_hot; the
likely cause, more junction of the off groups' three-times-wider switches on the pump
nodes, was not traced. None of the attempts is
adopted, since each loses a row that holds now. b and e were not run in rect: they carry
the natives of i and, for e, the PMOS of d. What is left even after e is the LVT PMOS at
VOUT at ff_hot and the natives at N1 at sf_hot; an off state for them needs a gate beyond
the rail for the PMOS and a deeper line for the natives, neither of which range select
makes. switch_leak_share stays listed with the figures of the present circuits, and
switch_leak_share_held keeps ss_cold, where it holds.

## Sweep points that do not settle

In `make sweep` every run starts with the nodes at 0.6 V. With the previous multiplier the
rail at ff_hot fell from there towards about 0.13 V so slowly that several codes had not
settled after the second 120 us window. With the off level the hot corners' outputs at
their narrow codes lie near 0.6 V and settle, and the unsettled points are now the wide
codes at the hot corners, whose rails fall from 0.6 V towards 0.1 to 0.3 V (code 5 at
ff_hot at the low range, codes 1, 3, 6 and 7 at sf_hot at the low range, codes 2 to 4 and 7
at sf_hot in the high range), and codes 0 and 1 at fs_cold at the low range, which still
moved by 2 to 3 mV (results/sweep.md, rect on the schematic). rect fails such a run rather
than report it, and results/sweep.md lists each one as unsettled and leaves it out of the
choice of code. None of them is near the highest output of its corner.

In the sign-off run the code_sweep bench's warm run of code 0 at sf_hot at the low range
stopped because the carrier's fundamental at RFIN moved from 200.1 to 202.9 mV between the
first window and the longer one, as the input's load moved with the rail; code_choice_low
was therefore not measured there. rect now aims the longer run again, as it aims the first,
instead of stopping. With that mend the same run at sf_hot (code_sweep, development run on
the schematic) reaches its longer window and still finds no bound on the trend. The rail,
started at the model's 0.566 V, sits near READY's rise there (0.562 to 0.627 V), which may
move the detector's draw as it settles; that cause was not checked further. code_choice_low
stays unmeasured at sf_hot and is listed.

## The real-number model against the schematic

The first model took the closed-form sine law with I_S and n fitted on the forward drop
from 0 to 0.12 V, as rect's in-place figures are. Evaluated on `make spread`'s fits at code 7,
that law gave 0.87 V at tt against 0.766 V on the schematic (`make sweep`, code 7), and 0.78 V
at ff_hot against 0.127 V. Two things were
missing. The native's reverse current over the carrier's swing is I_S to seven times I_S,
which a forward fit does not see, and the gross charge that the diodes move through each
pump capacitor every cycle is about I_S / f, some 40 mV on 20 pF at tt, which is the droop
that collapses the hot corners. The model therefore steps the carrier in time, so that the
droop comes out of the forward and reverse charge, and I_S and n are fitted so that the
sine law gives the mean and fundamental current of the measured I-V under the swing that the
model itself puts across each diode. A quasi-static ladder in ngspice with the measured I-V
tables as diodes (a throwaway deck, measured pump capacitance at tt for every corner) came
within 2 mV of the schematic at ss_cold and fs_cold and 18 mV at tt, which showed that the
quasi-static diode and the node capacitances carry the physics.

The model's first step was a linearised backward-Euler step a diode, which left the output
0.8 V divided by the steps a cycle below ngspice with the same ideal diodes (26 mV at 32
steps; model runs under Icarus against a throwaway ngspice deck of eight ideal diodes of
8 uA and n = 2 on 20 pF). The step now integrates the diode law exactly between the two
node capacitances; in the same comparison 32, 64 and 128 steps agree within 0.03 mV and lie
within 0.7 mV of ngspice.

With the ladder characterised at a 0.72 V output, tt came within 12 mV, but ff_hot gave
0.42 V against 0.127 V (development runs of rect, model against schematic). At the hot corners the native's reverse current grows as the stage
levels fall, so the ladder must be characterised at the level where it runs. The level is
now searched by the secant method. Searched down from 0.72 V, ff_hot came within 8 mV but
sf_hot gave 0.148 V against a settled 0.109 V, with the range bank's pump nodes following the
low ones in the characterisation. The quasi-static ladder showed the bank's part: with the
bank joined it gave 0.099 V at ff_hot against 0.128 V, and with the bank removed from a
throwaway copy of the multiplier it gave 0.140 V against 0.142 V on the schematic. The idle
bank at the low range is therefore held still in the characterisation and left out of the
model. On the schematic the bank moves the output by about 14 mV at ff_hot and 9 mV at
sf_hot (rect at code 2 from 0.3 V, with and without the bank).

In the high range at ff_hot the model found a level that holds itself up (0.97 V with the
ladder characterised at 1.0 V) while the transistors from an empty output stay at 0.14 V,
because the range switches take their drive from the rail. The search now starts at 0.3 V
and keeps the level that a start from empty reaches. A search tolerance of 10 % stopped tt at
0.849 V and gave 37.6 mV of model error; at 2 % the search settles at 0.79 V and gives
27.2 mV (sign-off run of commit 289d914).

At fs_cold in the high range one diode ran with a mean drop of +35 mV, where no I_S and n
give both the mean and the fundamental exactly, and the fit stopped rect. The fit is now
the least-squares match of both moments, and it refuses a match worse than 20 % rms.

A dead pump stage, as in the planted fault with its third pump capacitor at 0.2 pF, leaves
that stage's diodes with a swing of a millivolt, where any n matches the diode's
conductance and the fit ran to the end of its range and stopped rect. The fit now takes the
forward region's n there and matches I_S to it, so the model follows the fault: at tt it
picks code 3 and gives 0.537 V (model) against 0.531 V on the schematic, instead of code 6
and 0.795 V (rect at tt on a patched copy). The fault was first drawn at 50 um square
(5 pF), where fs_cold gave 0.698 V on the schematic, 2 mV under the row, too close to serve
as a planted fault; the dropped zero is the fault kept.

In the high range at ff_hot and sf_hot the search from 0.3 V still climbs to the level that
holds itself up: the model gives 0.92 and 0.79 V where the transistors from an empty output
stay at 0.142 and 0.167 V on the schematic (sign-off run of commit 289d914). With the ladder characterised at 0.3 V the
range switches already conduct, which they never do on a rail that starts from 0 V. The
agreement row is judged at the low range only, and vout_high at the hot corners is out of
reach either way, so this is recorded and not mended; a model whose diode parameters follow
the rail level during its own start would remove it. At fs_cold in the high range the
search's outputs scattered by about 20 mV about a level near 0.82 V and never met their 2 %
tolerance in eight levels, which stopped rect in `make sweep`; the search now keeps its
closest level, and that one model run of the sweep was repeated with the same command.
In the sign-off run the code_sweep bench at ff_hot in the high range stopped because the
transistor output at code 1, started at the model's node levels for that upper level, was
still moving after 120 us; code_choice_high is a stretch row, so it is printed as not
measured there.

## Off level from the carrier

The off level is made in range_select by a negative ladder on RF. A first ladder of 3.3 V
natives gave only -0.03 V at sf_hot from 200 mV, since that native is no longer in weak
inversion at zero bias when hot and leaks back through every stage. The 5 V native
(sky130_fd_pr__nfet_05v0_nvt) stays in weak inversion at every corner, and with its body on
its anode two stages gave -0.30 V at sf_hot. That was not enough: at the start every
switch's source sits near ground, where 2 mm of native switch width gated at -0.30 V passed
enough at sf_hot to stall the rail at 0.09 V (development runs of rect on the schematic).
Three stages reach -0.44 V there. The clamp had the same trade: an LVT diode held the level
at -0.26 V at the hot corners and the rail stalled at 0.07 V, so the clamp is a standard
NMOS diode, which holds -0.75 V at 1 V input.

The off level therefore lies at -0.44 to -0.50 V at 200 mV, -0.41 to -0.60 V at 300 mV and
-0.46 to -0.69 V at 1 V (rect's off_level in the sign-off run of the circuits of commit
ae2c067, schematic), outside the plan's window of -0.25 to -0.40 V, and the lines' devices
carry it as described in the stress note below. In the same run it reaches -0.25 V within
0.9 us at the hot corners and tt but takes 2.6 us at ss_cold and 4.5 us at fs_cold against
the plan's 2 us,
because the cold natives pump three 0.8 pF stages slowly. Neither figure has a row; both
are listed in signoff/pending.

## Range select's pins and lines

Each pin is read by an inverter from VOUT and GND and moved into the off level's domain
by a cross-coupled shifter whose pull-ups are sourced from the pin itself (findings 34 and
35 of the design review). Five faults were met on the way (development runs of rect on
the schematic):

| Fault | Cause | Fix |
|---|---|---|
| The rail stalled at 0.37 V at sf_hot with the bank joined | LVT cascodes with their gates on GND gave no pull-up below a 0.45 V rail | thick-oxide PMOS cascodes with their gates on OFF |
| A VOUT pin's line leaked 42 nA into OFF at fs_cold | the pin inverter's PMOS at 2 um and L = 0.35 um | 0.42 um at L = 0.5 um, 1 nA |
| At sf_hot the rail stalled at 0.1 V after an early release | with the release at 0.017 V a GND pin's line rose on coupling before the pin could be read | a thick-oxide NMOS from X holds a GND pin's line at OFF at any rail |
| The rail-current sweep at ff_hot found 82 to 172 uA from a 0.5 to 0.7 V rail, and the model gave 0.43 V against 0.59 V | with a VOUT pin the latch's far side rose on leakage, and the line sat at OFF against its pull-up; a transient from that state kept it for 20 us | the far side's pull-down is a thick-oxide NMOS gated by the pin, so a VOUT pin always holds it at OFF |
| 1.98 V across the pull-up's drain and gate at tt with 1 V input | the node above an off line sank to 0.25 V above OFF with the cascode's well on its source | the cascodes' wells on VOUT |

A release detector holds every native line at OFF until the rail passes 0.02 to 0.3 V,
depending on the corner, so the rail starts on the base alone. The PMOS lines (BN0 to BN2
and RNP) follow their pins from the start, since they swing in the VOUT domain. range
select draws 15.8 nW at fs_cold but 23.3 nW at ss_cold against the plan's 20 nW, almost all
of it from the carrier into the off level's ladder, 96.8 nW at tt and 259 to 901 nW at the
hot corners, where the 5 V natives conduct backwards (rect's select_power_nw in the
sign-off run, schematic). Both are counted in
bank_power; the ss_cold figure is listed.

## Range bank switches against the drop rule

The plan sizes every switch for at most 1 mV at its group's peak current at the cold
corners. The trim switches meet it (switch_drop deck, 0.89 mV at ss_cold). The bank's
switches at that rule would be 90 um at N1 and 488 um at N3. At those widths the idle
bank's switches conducted at the start, with N1 below ground and R near it, and READY came
at 41 us at fs_cold, and their junctions cost the idle bank 0.11 to 0.15 uW at the cold
corners against 0.1 uW (development runs of rect on the schematic). The bank's switches are
kept at a quarter to a third of those widths and drop 4.0 mV at ss_cold and 4.5 mV at
fs_cold at 300 mV and 10 uA (switch_drop deck). bank_switch_drop is listed as unmet.

The idle bank itself was mended by two changes. Its shorts' line RN reaches the shorts
through 1 Mohm, so at the carrier it follows the idle islands through the shorts' gate
capacitance instead of charging it every cycle, and the islands of D7R and D8R, which swing
from 0.14 to 0.53 V at ss_cold, are shorted by natives. With stiff lines and LVT PMOS shorts
at the top the idle bank took 0.15 uW at ss_cold; it now takes 0.035 uW at ss_cold and
0.034 uW at fs_cold (rect, bank_power, range select included).

## Device stress at 1 V input

rect prints the worst voltage across any two terminals of a 1.8 V device and the worst
forward body bias in the 1 V runs of both ranges. Three placements were tried (development
runs of rect on the schematic, ss_cold and tt, code as the model picks):

| Attempt | Worst pair | Worst forward body bias |
|---|---|---|
| Cascode wells on their sources, LVT PMOS shorts at the top of the bank | 1.98 V, the pull-up of a GND pin's shifter, drain to gate (tt) | 0.75 V, S1R (tt) |
| Cascode wells on VOUT | 2.04 V, the LVT PMOS short K7R, source to well (ss_cold) | 0.79 V, S1R |
| Natives for every bank short | 2.04 V, the LVT PMOS switch S8R, drain to source (ss_cold) | 0.79 V, S1R |

At 1 V input the idle bank's pump node AR4 swings 2 V peak to peak, from about -0.5 V to
above VOUT, and at the low range D8R is shorted to it, so the PMOS at VOUT that joins D8R
sees the whole swing. A 3.3 V PMOS there would carry the high range's 10 uA only at a rail
well above 0.7 V. The body bias is a start-up event: 0.08 us after the carrier starts, the
off level's clamp pulls S1R's drain below ground before the rail has risen. Both rows stay
listed in signoff/pending. In the sign-off run the pair misses only at the low range at
ss_cold (2.042 V) and fs_cold (2.018 V), so stress_pair_held (both ranges at tt, ff_hot and
sf_hot) and stress_pair_high_held (the high range at every corner) keep the rest.

## High range at ff_hot from empty

In the high range the rail starts on the base alone (2.4 units) until the release. At
ff_hot at 300 mV and 10 uA that base reaches only about 0.10 V before the release, since the
held bank's islands swing below their switches' sources and leak. With code 0 the rail
passes the release at about 0.115 V and reaches 0.84 V. The model picks code 2 there (its
outputs at codes 0 to 3 lie within 31 mV), and with any CODE pin at VOUT the rail stalls
at 0.100 V, just short of the release, with HOLD half way. Three attempts did not move the
stall (rect on the schematic at code 2, development runs): a release detector with a wider
pull-up (release 28 mV lower on a slow ramp; the stall moved down with it and the lines sat
half released), a PMOS from HOLD to REL to make the release snap (no change), and the PMOS
switches at VOUT tied off during the start (no change). In the sign-off run of the circuits
of commit ae2c067 the start from empty at code 2 settles at 0.175 V with READY low, and
`make sweep`, started warm at 0.6 V, gives 0.844 V at code 0, 0.865 V at code 1 and 0.815 V
at code 2, so the level at code 2 is one that a start from empty does not reach. vout_high
at ff_hot stays listed with its figure.

## Trim rule at the hot corners

At ff_hot with the new arrays the first round's fit failed at code 7: the natives conduct
so strongly backwards that the in-place I-V had a mean of -8.3 uA at the guessed operating
point, which no forward law gives. The first round's points are a guess of equal reverse
drops, so that round now falls back on the forward region's fit, and later rounds, at the
model's own points, still refuse a bad fit. In the high range at tt the level search's
secant step went from 0.80 to 1.75 V, where the limiter's shunt made the output's
capacitance at the carrier negative and the trim stopped; until the level is bracketed the
step now goes at most twice the plain step.

## Low range at the hot corners against the ideal ladder

The ideal ladder with 20 pF pumps peaks at 0.657 V at ff_hot (scale 4) and 0.569 V at sf_hot
(scale 2.7), and gives 0.628 and 0.567 V at the base's 2.3 units (`make feasibility`,
results/feasibility.md, kit natives with ideal capacitors). The IP at code 0 gives 0.593 V
at ff_hot and 0.538 V at sf_hot (rect in the sign-off run, schematic), against 0.624 and
0.540 V for 95 % of the ladder's best. The 29 to 35 mV below the ideal ladder at the same width are the detector,
limiter and range select on the rail, the strays of the off trim groups, and the switches.
Both rows are listed.

## Losses at ss_cold

results/losses.md (`make losses`) gives each loss of the first condition at ss_cold at
code 7 in microwatts against the ideal ladder at scale 24.8 with 20 pF pumps (finding 37).
Of 4.19 uW in, the load takes 0.79 uW (18.97 %), against the ideal ladder's 20.29 % at the
same width and load. The blocks on the rail and the carrier take 0.10 uW together (limiter
and detector 0.041, range select 0.023, RF bias 0.017, idle bank 0.011, trim switch drops at
most 0.007), and the multiplier's diodes, junctions and strays lose 0.13 uW beyond the ideal
ladder's own 3.16 uW. Even with all of those removed the ladder gives 20.29 %, just above
the row, and it does so at the width that fs_cold needs for its output, so the efficiency
row at ss_cold stays out of reach as locked (rect, feasibility and switch_drop on the
schematic at ss_cold, `make losses`).

## The planted capacitor fault at fs_cold

Under the planted fault that draws the third pump capacitor 10 um square, the faulted
sign-off run of vout_low_held at fs_cold stopped instead of failing: at code 0 a diode of
the starved stage swung from 0.211 to 0.306 V forward, past the characterisation's sweep,
which ended 0.1 V past the carrier's peak, so the trim's fit refused it and the row was an
error rather than a miss (sign-off run of the circuits of commit ae2c067, the fault's own
report). The sweep now reaches 0.2 V past the peak. The clean circuit's swings lie inside
the old sweep, so its fits use the same points: the final CI run on commit 760a9ee gave
every figure of the sign-off run unchanged, and under the fault fs_cold now gives 0.488 V
and fails the row (development run of rect on the patched copy, schematic).

## rect's time-out at ff_hot in the low range

The CI run of commit 477ab16 (clean clone, 8 jobs) timed out the rect run at ff_hot at
200 mV and 1 uA at the bench's 20 minutes: the trim's characterisations took until the
15th minute and the start from empty still had 4.23 mV to come on its trend at 100 us when
the run was stopped. Every row of that condition (function, vout_low, efficiency, startup,
startup_clean, model_agreement) was then not measured, and tools/unjudged_rows.py failed
CI on startup_clean and model_agreement. The same circuits had passed within 20 minutes
in the CI run of commit 760a9ee, so the run sits at the edge. The trim now reuses the
tables of its last search level, which it characterised twice before (two of sixteen
characterisations), and the bench's time-out is 30 minutes, as for code_sweep.

The CI run of commit 7ae05db (clean clone, 8 jobs, multiplier extracted) timed it out
again at 30 minutes: the trim's in-place characterisations took 27 of them, each DC sweep
two to three minutes under the run's load. Every one of the sweep's 181 points went through
ngspice's dynamic gmin stepping. Range select in the deck caused it: run alone on its DC
rail it needs gmin stepping at every point, and without its hold transistors or without
its release inverter it needs none. Its lines stand still during the sweep and the
multiplier's gates draw no DC current, so the characterisation now takes the lines' levels
from an operating point of range select alone at the same rail, code and off level,
printed to 12 digits, and holds them with sources. A sweep at ff_hot takes 5 s instead of
71 s (schematic multiplier, run alone); its currents differ from the old deck's by at most
7e-5 of each value (compared on the code 7 sweep of that CI run). A development run of rect at
ff_hot, 200 mV, 1 uA (`signoff sim ... rect --corner ff_hot`, one core, extracted multiplier)
took 9.6 minutes, the trim 2.5 of them, with the figures of the sign-off run of 2026-12-24:
model output 0.5993 V at code 0, 0.5788 V from the transistors, model_error 20.56 mV,
6.195 %.

## The multiplier drawn

layout/multiplier.tcl went through these failures before it was clean in Magic's and
KLayout's DRC and matched the schematic in LVS (`signoff run signoff/multiplier.toml`):

- The kit's generators draw a device or a MIM array at the origin of the cell being
  edited, whatever the box: the first layout had every device and capacitor on top of each
  other near the origin. Each device and each capacitor array is now drawn in a cell of its
  own and placed as an instance.
- Magic reports an empty selection as a box of one internal unit, so the PMOS switches read a
  second row of gate contacts at their cell's origin, and the gate rail's metal 1 joined BN0
  to BN2 and RNP to the switches' drains (a metal-only net check of the GDS). A box of one
  unit now counts as empty.
- The clamp diodes' odd fingers had their gate contacts joined to the strip on their right,
  the common terminal, instead of to their group's strip on their left. Gates now join the
  even strips (transfer diodes) or the odd ones (clamp diodes) beside them.
- Five switches whose width is a whole number in the schematic (XS7G1, w=111 with nf=12)
  were drawn with integer finger widths of 9 um; LVS found W=108 against 111. The width is
  divided as a real number now.
- The range capacitors' top plates were left open: their metal 4 straps came up from below
  and ended at the near edge of their track, short of the via. A strap now ends past its
  track from either side. CS3's bottom plate was left open too: its GND strap sat right of
  the array, past the end of the strip channel, and now sits left of it.
- DRC: 21 metal 1 areas under 0.083 um^2 in KLayout (63 in Magic) at the LVT switches' gate
  contacts, which the generator interleaves top and bottom at L = 0.15 um as separate
  pads. A metal 1 bar now joins each row of gate contacts.
- A one-unit array, which the planted pump fault draws, was placed 1.1 um off and its top
  plate left open: its capm was measured without the contact area, which fills most of a
  lone unit, and its top plate had no stub to the array's edge. Both capm types are
  measured now, and each column's stub starts inside its edge unit.

Simulation time: Magic extracts every finger and every MIM unit as a device, 810 in all
against the schematic's 91, and switch_drop at ss_cold and fs_cold was still running after
10 minutes on that netlist, where it takes 1.4 minutes at tt on the schematic (development
runs). tools/merge_parallel.py merges the parallel fingers and units back into the
schematic's 91 devices, keeping every extracted capacitance; with it rect at tt took 8.0 minutes against 6.8 on the schematic
without wire loads (development runs of `signoff sim` at tt).

Strays: the extraction puts 60 to 71 fF from each pump node A1 to A4 to ground, against the
20 fF that the schematic's wire loads estimated, 56 to 67 fF on the range pump nodes against
40 fF, and 90 fF on VOUT against 50 fF. Trimming each metal 3 track of the strip channel to
the span of its connections left A1's stray at 62 fF before and after, so it lies in the
diode arrays and the capacitors' straps rather than in the channel. The arrays' own
fringes add 0.91 pF from each pump node to RF, 1.99 pF from each range pump node to RF and
0.96 to 0.98 pF from N1 to N3 to ground, each beside its own capacitor, where it adds to
the capacitor rather than loading the ladder (build/extracted/multiplier_merged.spice).

## The model against the extracted multiplier

With the multiplier extracted, model_agreement missed at sf_hot: the model gave 0.5612 V
against 0.5296 V from the transistors, 31.56 mV against the row's 30 (sign-off run of
2026-12-24; 27.9 mV on the schematic of commit ae2c067). The model is higher at every
corner, and extraction widened the gap by 3 to 6 mV everywhere (25.0 mV tt, 11.3 mV
ss_cold, 20.6 mV ff_hot, 16.8 mV fs_cold). The model takes each pump node's stray from AC
runs on the extracted netlist, and its output fell by 4.9 mV at sf_hot where the
transistors' fell by 8.4 mV. Runs of rect at sf_hot on the extracted netlist with classes
of parasitic capacitors removed (development runs) split the gap by class:

| Extracted capacitors kept | model (V) | transistors (V) | model_error (mV) |
|---|---|---|---|
| the capacitors' own fringes only: RF to the pump nodes, the stage nodes to ground, RF to ground | 0.5711 | 0.5433 | 27.84 |
| every capacitor to ground or RF | 0.5668 | 0.5377 | 29.06 |
| all but the couplings of the lines B0 to RNP to other nets | 0.5618 | 0.5309 | 30.95 |
| all | 0.5612 | 0.5296 | 31.56 |

Each class costs the transistors about half again what it costs the model, so the miss
lies in how the model reads the strays rather than in one part of the layout. At sf_hot
every trim group is off and its switch leaks 2.7 times the group's current
(switch_leak_share), so the groups' nodes are neither held nor floating.

Attempts:

1. Layout: the pump nodes' tracks moved nearest the row and each strip's via to its lower
   end, so that the pump nodes' drops run beside the group nodes' for a few um only. The
   coupling from A4 to D8G2 fell from 33.8 to 28.9 fF and from A1 to ground from 62 to
   47 fF, but model_error at sf_hot rose to 32.5 mV (model 0.5616 V, transistors 0.5291 V,
   development run). Not adopted.
2. Model: each group node held at the carrier by 1 nF to ground in the AC runs that give
   the strays, on the reading that an off group's diode peak-detects its node. At sf_hot
   the holds reached N3 through the leaky off switches, whose store capacitance read
   551 pF instead of 25 pF, and the model's output rose by 8.3 mV to 0.5695 V: the holds
   measure the leaky groups wrongly, and the change was reverted.
3. Bench: rect's settling tolerance at 1 mV instead of 2 mV, to read the steady state more
   closely, since the start from empty at sf_hot stops at 200 us with 1.9 mV still to
   come on its trend. The warm run that then starts from the model's node levels (the
   model's 0.561 V lies above the transistors' level) still fell 20 mV on its trend after
   60 us and had no bound after 120 us, so the run stopped with an error (development run).
   Not adopted.

model_agreement stays listed at sf_hot, and model_agreement_held keeps tt, ss_cold, ff_hot
and fs_cold, where it holds.

## Low range at typical transistors and 70 C

Typical transistors at 70 C lie inside the specification's 0 to 70 C, but no locked corner
covers them. There the first condition misses both its output and its start-up: the trim
rule picks code 1 and the rail settles at 0.643 V from empty with READY at 46.7 us
(vout_low_tt_70c and startup_tt_70c, rect at tt with temp = 70, extracted multiplier,
development run). The model gives 0.666 V at that code in the same run. From empty code 2
gives 0.643 V and READY at 46.3 us, code 3 0.621 V and 56.2 us, and code 4 0.566 V
without READY.
Started warm at 0.6 V, codes 1 to 3 settle at 0.648, 0.647 and 0.625 V (development runs,
extracted multiplier).

The cause is the native's current when hot. At 70 C its I_S is many times the 27 C value,
so the width of highest output falls to the hot corners' widths, and at those widths the
groups that are switched off and the range bank load the pump nodes. The ideal ladder at
tt and 70 C peaks at 0.717 V at scale 8 with 20 pF pumps and 0.699 V with 14 pF
(`make feasibility`, results/feasibility.md), so the ideal ladder leaves 17 mV for every
loss of the IP. With 30 and 40 pF pumps it peaks at 0.732 and 0.740 V, and with 40 pF of
storage and 20 pF pumps at 0.735 V (feasibility bench, development runs, the storage on a
scratch copy of the bench).

The IP's losses at code 1, on schematic copies started warm at 0.6 V (rect at tt and 70 C,
development runs), against 0.663 V for the schematic as it is:

| Removed from the copy | Output (V) | Gain (mV) |
|---|---|---|
| the off groups' switches (G1 and G2 of every diode) | 0.672 | 9.1 |
| of those, the natives at N1 to N3 alone | 0.669 | 6.2 |
| of those, the LVT PMOS at VOUT alone | 0.665 | 1.9 |
| of those, the LVT NMOS at GND alone | 0.664 | 1.0 |
| the off groups, diodes and switches | 0.680 | 17.3 |
| the range bank's diodes, switches and shorts | 0.668 | 5.0 |
| the off groups and the range bank | 0.684 | 21.4 |
| the same, with the load lowered by the 61 nA that limiter, detector and range select draw at 0.65 V | 0.690 | 27.1 |

Even with nothing but the groups that code 1 turns on, the schematic reaches 0.690 V, and
extraction costs about 15 mV at this code (0.648 V warm on the extracted multiplier). So
0.70 V needs a multiplier without its trim groups or range bank, which the specification
requires. Pump capacitors of 40 pF, twice the present and beyond the MIM budget, give
0.683 V on the same schematic. Start-up follows the settled level, since the rail nears READY's rise of 0.61 V
on a slow tail. Attempts, each on a schematic copy at code 1, from empty unless noted
(rect at tt and 70 C, development runs):

1. Pump capacitors of 27.5 pF from storage capacitors of 10 pF, with the same MIM total:
   0.644 V and READY at 49.2 us against 0.658 V and 40.9 us for the schematic as it is. fs_cold at code 7 fell from
   0.714 to 0.712 V and ss_cold from 0.795 to 0.793 V, with READY 2 us later at both.
   Storage counts for more than the pumps when hot: storage of 10 pF with 20 pF pumps gave
   0.628 V and READY at 54.8 us. Not adopted.
2. Storage capacitors of 25 pF from pumps of 16.25 pF, with the same MIM total: 0.657 V
   started warm, against 0.663 V. Storage beyond the MIM budget raises the level but delays
   READY, since the start fills more charge: 0.665 V and 41.2 us at 30 pF, 0.668 V and
   43.0 us at 40 pF. Not adopted.
3. Shorts on the trim groups, as the range bank has: each group's DC terminal tied to its
   pump node by a native gated from the complement of its line, so that no off group
   rectifies into a floating node. 0.652 V and READY at 44.0 us (0.656 V started warm),
   and at fs_cold at code 7 0.709 V with READY at 58.6 us against 0.714 V and 26.5 us. The
   shorts' junctions on the pump nodes cost more than the off groups' rectification. Not
   adopted.

Both rows stay listed with the trim rule's figures, and the circuit is unchanged.

## READY on a carrier loss

The detector deck holds READY's fall on a slow ramp and on a fall of 50 mV/us. When the
carrier stops, the rail falls faster than the load alone takes it. At tt with 200 mV,
1 uA, the low range and code 6, a carrier stopped over 1 us takes the rail from 0.766 V
down at 113 mV/us through 0.6 V and 70 mV/us through 0.45 V, and READY falls with the rail
at 0.338 V. In the high range at tt (300 mV, 10 uA, code 7) a loss of 10 us takes the rail
from 1.052 V to 0.123 V while READY stays asserted. READY falls 1.1 us after the carrier
is back, with the rail rising through 0.415 V, so it reads as asserted with the rail below
0.48 V for 8.1 us. These are development runs on commit d17629f of rect's transient deck
with the carrier switched off, on the extracted multiplier.

The detector alone (copies of the detector deck with nominal devices at tt, the 20 pF
discharged from 0.9 V, schematic) falls at 0.597 V at 52 mV/us, 0.547 V at 76 mV/us and
0.361 V at 100 mV/us, and does not fall at 149 mV/us. The pair's output switches with the
rail at 0.66 V at both 52 and 100 mV/us, and READY follows 1.4 and 3.0 us later. The gain
stage's load is a copy of the bias, a few nanoamperes that shrink with the rail, so the
gain stage's output falls slowly and READY trails a fast fall. The circuit is unchanged.
The fall is to be mended when the detector is rebuilt with the Schmitt trigger that the
specification asks for, and the case is listed in signoff/pending as
ready_fall_carrier_loss.

## Trim code used away from its temperature

The trim rule picks each corner's code at that corner's temperature, and a part trimmed
once and then run across 0 to 70 C leaves that code's temperature. At 200 mV, 1 uA and the
low range from empty (rect with the code set, development runs on commit d17629f,
extracted multiplier), ff at 0 C with ff_hot's code 0 settles at 0.616 V without READY,
against 0.774 V and READY at 21.4 us at code 5, the rule's pick at 0 C. sf at 0 C with
sf_hot's code 0 asserts READY after 91.1 us, and tt at 70 C with its 27 C code 6 holds
0.349 V without READY, against 0.643 V at code 1, the rule's pick at 70 C (rect in the
CI run of commit 2f83497). The diodes' best width moves with temperature as well as
process, so one code cannot serve the whole range. The fix is in how the part is used.
CODE must be the rule's code at the temperature of use, as the README's Ports table and
trim rule say. No row is missed, since the specification holds each row at the code that
the model picks at that corner.
