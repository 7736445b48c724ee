# Design failures

Each note gives what failed, its cause and the fix. Figures come from schematic runs of the
benches named beside them.

## Output margin at tt with 7 pF pump capacitors

`make sweep-tt` with 7 pF pump capacitors (59 um by 59 um) gave 0.7079 V at code 7 and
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
because the current-starved threshold stage lags the rail. The deck now ramps 0.9 V in
1.6 ms, where halving the rate moves the rise by 1.4 mV and the fall by 1.1 mV. The
hysteresis read on the slow ramp is 43 mV at tt with nominal devices, against 58 mV on the
fast one.

## Ideal wire in the RF coupling

The rail from the pad to the pump capacitors was a 0.5 ohm ideal resistor. It is now the
kit's met4 resistor, 100 um by 10 um (0.46 ohm).

## Unit spread against the trim's span

`make spread` (results/unit_spread.md) measures the unit I_S of every diode at its own
source level at the five corners. It moves 91 times (D1) to 397 times (D6) from fs_cold to
sf_hot, and the fitted n moves from 1.2 to 4.1, so the native leaves weak inversion at the
hot corners. The trim spans 8, so it does not cover the spread. With code 7 fixed, the
first condition is far from each corner's best width at the hot corners. The rows that
this costs are listed in signoff/pending.

## High range does not start

At 300 mV and 10 uA the output never rises at any corner (0.158 V at ss_cold, below zero
at tt, ff_hot and sf_hot, schematic runs of rect). Every switch gated from the rail is off
while the rail is low, so the base groups alone face the 10 uA sink, and the range
switches at N1 and N2 are LVT NMOS whose gate drive at their stage level carries far less
than 10 uA at the cold corners. Not fixed yet: the range switches are to be chosen for the
gate drive they really get and the high range shown to start from 0 V. vout_high is listed
in signoff/pending.

## Output limit at ss_cold in the high range

At 1 V input in the high range, rect at ss_cold reads a highest output of 1.907 V against
the specification's 1.90 V, although the limiter_knee deck (schematic) gives 1 mA at 1.73 V there.
Read from the circuit, the likely cause is that the shunt gate is fed through the 40 Mohm
pull-down and a 25 fF lead capacitor, so it follows the mean of the rail and not the
start-up edge. Not fixed yet: the limiter needs a
faster path from VOUT to the shunt gate. vout_limit is listed, and the other corners are
guarded by vout_limit_held.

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
fs_cold (rect on the schematic). Not fixed yet: the threshold is to be built from a
standard and an LVT NMOS, which move together. The ready rows and the start-up rows are
listed.
