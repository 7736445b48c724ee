Design review
=============

The plan was read against the specification before design work, and read again after the
first circuit had been simulated at the five corners. Each reading worked concrete cases
through the plan and reported only faults it could show. The table keeps each failing
case, how serious it is, what was done about it, and the test or run that covers it.
Where the cover comes with later work, the entry says so, and the row or part stands in
signoff/pending until then.

Review of the first plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - 1
     - High range at 300 mV and 10 uA: range pump capacitors behind a 5 V NMOS on the RF
       rail rectify at the crests and carry no charge, so the output droops by about 0.8 V.
     - serious
     - The range bank has pump nodes of its own, its capacitors wired to RF in both ranges,
       and it is switched only at its DC terminals.
     - vout_high at every corner (listed: the high range does not start yet); the
       high-range start from 0 V comes with the corner work.
   * - 2
     - Body effect: each native's body is the substrate while its source sits at its stage
       level, so equal arrays lose 5 to 50 times I_S in the top stages.
     - serious
     - Arrays scaled per diode by body factor; stage nodes N1 to N3 are ports so that each
       diode is characterised in place at its own source level.
     - rect's in-place characterisation at every run with a load; ``make spread``
       (results/unit_spread.md); tests/test_inplace.py; the model takes I_S and n per
       diode from it, and model_agreement compares the model with the schematic at every
       corner.
   * - 3
     - Efficiency at the code of highest output: pump droop balances diode gain near
       I_L/I_S = 0.5, where the sine law leaves about 18 % after losses.
     - serious
     - Output and efficiency against code measured at tt first; the pump capacitors sized
       from that sweep.
     - ``make sweep`` at the five corners in both ranges (results/sweep.md), which replaced
       the first sweep at tt alone; efficiency at every corner.
   * - 4
     - I_S of the native spreads 10 to 30 times over the corners against a trim span of 8.
     - serious
     - The spread is measured at each diode's source level before the arrays are re-placed.
     - ``make spread``: 91 to 397 times on the first arrays and 71 to 557 times on the
       present ones, so the span does not cover it (doc/failures.md).
   * - 5
     - Start-up at the cold corners: switches gated from a 0.6 V rail are off, so the base
       groups alone must lift the rail.
     - serious
     - Base groups sized to start the rail; switches chosen for their real gate drive.
     - function and startup at every corner (listed where missed).
   * - 6
     - Output limit at 1 V input: a knee built from diode drops limits near 2.0 V at the
       cold corners.
     - serious
     - Knee placed at 1 mA near 1.6 V at tt. The limiter_knee deck (schematic) gives
       1.63 V at tt, 1.73 V at ss_cold and 1.68 V at fs_cold.
     - vout_limit at every corner in both ranges; limiter_knee at ss_cold and fs_cold;
       limiter_leak_1v0 at tt and limiter_leak_0v8 at the hot corners; idle_current at tt.
   * - 7
     - Efficiency at 70 C: weak-inversion bias currents of detector and limiter grow 7 to 10
       times.
     - serious
     - Detector and limiter currents recorded at the hot corners with the crossings.
     - efficiency at the hot corners (listed); idle current at the hot corners comes with
       the crossings.
   * - 8
     - CI time: separate unit devices and long runs from empty exceed the CPU budget.
     - serious
     - Each group is one multi-finger device; the whole IP has 143 devices; rows share runs.
     - wall time printed by .ci/run.
   * - 9
     - A signed model or code error passes a lone maximum when negative.
     - minor
     - Both figures are magnitudes.
     - model_agreement (rect's model_error) and the code_choice rows (code_sweep's
       code_error), both printed as magnitudes.
   * - 10
     - Efficiency figures of the plan at the output maximum were wrong.
     - minor
     - Table corrected in the plan.
     - none needed

Review after the first landing
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - 11
     - The 3.3 V native leaves weak inversion at zero bias except when cold; an ideal ladder
       of it reaches 0.573 V at ff_hot and 0.465 V at sf_hot, and never 0.70 V with 20 % at
       tt.
     - serious
     - Rows the native cannot reach are recorded with the ideal ladder as analysis and
       three recorded attempts.
     - ``make feasibility`` (results/feasibility.md); every row at every corner, with the
       unmet ones in signoff/pending.
   * - 12
     - The trim rule at ss_cold picks a code past the widths that give 20 %.
     - serious
     - Span, base and pump capacitors placed by a sweep at the five corners.
     - ``make sweep`` at the five corners in both ranges (results/sweep.md), which now sets
       the model's code beside the transistor optimum; rect takes the model's code (the
       model picks code 7 at ss_cold in both ranges, sign-off run of commit 289d914).
   * - 13
     - Range switches at N1 and N2 carry far less than 10 uA at the cold corners, so range
       diodes D3 to D6 never join.
     - serious
     - Range switches chosen for their gate drive at each stage level: natives at N1 to N3,
       an LVT NMOS at GND and an LVT PMOS at VOUT, with their off leakage read at the five
       corners by the switch_leak deck.
     - vout_high at every corner; every range diode joining at every corner in
       ``make spread`` (results/unit_spread.md); the high range started from 0 V at the
       cold corners in ``make crossings`` (results/crossings.md).
   * - 14
     - READY judged against half of VOUT alone reports ready on a dead rail at ff_hot.
     - serious
     - READY asserted only with VOUT of at least 0.45 V and READY at 70 % of VOUT; a final
       assertion that begins below 0.48 V is false.
     - tests/test_waveform.py on recorded start-ups in tests/cases (dead rail, early
       assertion that stays high, clean start); function at every corner.
   * - 15
     - The in-place characterisation held the lower node at k/4 of the output and swept
       stage 1 below ground.
     - serious
     - Each diode in a copy of its own with every ladder node forced, its source at its own
       level, read at its cathode.
     - tests/test_inplace.py and tests/test_decks.py; inplace_agreement compares the fit
       with the same devices alone at tt; vout_limit runs no fit.
   * - 16
     - Detector: a standard-minus-native threshold moves from 0.47 to 0.85 V over the
       corners, and the pull-down starves at the cold corners.
     - serious
     - Threshold from a standard NMOS against an LVT NMOS on a 7/9 divider tap, which move
       together, and a pull-down that holds at the cold corners.
     - ready_rise, ready_fall and ready_hysteresis at five corners with 30 samples, on the
       slow ramp and on a 50 mV/us brown-out.
   * - 17
     - The limiter holds only the mean of a rail that carries 10 MHz packets and a fast
       start-up edge at 1 V input.
     - serious
     - A feed-forward capacitor carries the rail's edges and packets to the shunt gate,
       and the limiter is judged on the real multiplier at 1 V input in both ranges from
       empty.
     - vout_limit and startup_clean_1v in both ranges; limiter_loop with the shunt at up
       to 5 mA.
   * - 18
     - The detector deck claimed a halved-ramp check with unfilled placeholders.
     - minor
     - The check was run and its numbers written in the deck, again for the present
       detector and ramp.
     - none needed (doc/failures.md).
   * - 19
     - Settling judged on a 3 mV window passes a slow tail; the pin amplitude includes
       harmonics.
     - minor
     - Settling on the trend of VOUT over three windows; the pin amplitude is the
       carrier's fundamental at RFIN.
     - tests/test_settle.py and tests/test_waveform.py.
   * - 20
     - L = 0.5 um rectifies far worse than L = 0.9 um.
     - minor
     - Diodes at L = 0.9 um from the first cut.
     - none needed

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - 21
     - A range diode behind an off switch still takes about V_P I_S from the carrier at the
       low range.
     - serious
     - At the low range every range diode is shorted from its DC terminal to its pump
       node, so it sees no carrier.
     - bank_power at the cold corners; efficiency at the cold corners.
   * - 22
     - Trim placement: full scale at fs_cold's maximum leaves ss_cold at 16 %.
     - serious
     - Full scale near 22, base near 9, pumps about 14 pF, confirmed by the ideal ladder.
     - ``make feasibility`` at 7 and 14 pF; ``make sweep`` on the whole IP.
   * - 23
     - Detector mismatch scaled 5.4 times to the rail, and a Schmitt trigger of LVT N and P
       devices that move apart over the corners.
     - serious
     - Sigma of at most 18 mV at the rail from long pair devices, and hysteresis from a
       switched quarter on the threshold stage's standard side.
     - ready rows at five corners with 30 samples (rise sigma 12 to 15 mV).
   * - 24
     - A standard-NMOS bias cannot serve both idle current at tt and a fast fall at the
       cold corners.
     - serious
     - Bias from a 45 Mohm poly resistor into an LVT mirror, which stays within a factor
       of 2 over the corners, instead of natives, which move about 90 times.
     - idle_current; the brown-out fall in the detector deck.
   * - 25
     - CI CPU time once the layout lands.
     - serious
     - 1 V rows stop at 20 us; the full code sweep is outside CI, and code_sweep simulates
       only the model's code and its neighbours, going further only while the output rises.
     - wall time printed by .ci/run: 1332 s on 8 cores with the model and code_sweep, before
       the layout (CI run of commit 289d914). The planted model fault reruns vout_low_held
       at three corners rather than a short run. With the multiplier extracted the
       sign-off run of 2026-12-24 took 54.6 minutes for signoff/pico_doubler.toml and 3.4
       for signoff/multiplier.toml; the trim's in-place characterisation then held the
       switch lines at range select's operating point instead of simulating range select
       in every DC sweep (doc/failures.md, rect's time-out at ff_hot in the low range), and
       .ci/run took 2466 s (41.1 minutes) on commit 786c540 and 2337 s on commit 2f83497,
       with rect at typical transistors and 70 C, still past the 30-minute aim (listed as
       ci_time in signoff/pending).
   * - 26
     - The base groups alone cannot carry the rail past 0.75 V at fs_cold.
     - minor
     - The base lifts the rail until the code's switches conduct.
     - function and startup at fs_cold.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - S1
     - The native's I_S spreads far more than the trim's span of 8, so a base wide enough
       to start the rail at fs_cold is far too wide at sf_hot and efficiency there falls
       near 2 %.
     - serious
     - Held: the measured spread is 71 to 557 times. The arrays serve the cold corners,
       and the hot corners' output and efficiency rows are listed as out of reach, with
       the ideal ladder as analysis and the recorded attempts in doc/failures.md.
     - ``make spread``; ``make feasibility``; efficiency and vout_low at every corner.
   * - S2
     - A false READY early in start-up passes every row, because the start-up row has only
       a maximum and the function row looks only at the end.
     - serious
     - Held: rect flags READY above half of VOUT while VOUT is between 0.1 and 0.48 V
       before the final assertion, and a final assertion that begins below 0.48 V;
       t_ready is the start of the final assertion.
     - startup_clean (200 mV) and startup_clean_1v (1 V) at every corner; recorded
       start-ups in tests/cases.

Review after the five-corner sign-off
-------------------------------------

The whole circuit was read again after it had been signed off at the five corners with the
model's codes, and the revised plan was read once more against the device facts. Findings
30 to 32 and 38 concern the detector and the crossings record and come with that work; they
stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - 27
     - At ff_hot the low range gives the ideal ladder's figure at full width at every code,
       because the natives gated from 0 V at N1 to N3 pass microamperes when hot, and the
       idle bank takes about 7 uW (``make sweep`` of commit 5bea21a, schematic).
     - serious
     - Every native switch's line swings from VOUT to an off level made from the carrier in
       range_select. The shorts block at every corner; the switch at N1 still leaks with its
       line at -0.25 V when hot and is listed, and so do the trim switches at N2 and N3 and
       the LVT PMOS at VOUT against the plan's 2 % of their groups' current.
     - range_short_leak (gating) and range_switch_leak (stretch, listed) at the five
       corners, range_switch_leak_held at ss_cold where it holds; switch_leak_share (listed)
       at the five corners and switch_leak_share_held at ss_cold; ``make sweep`` at ff_hot
       and sf_hot (results/sweep.md).
   * - 28
     - With perfect switches a base of 11 units keeps the hot corners far wider than the
       ideal ladder's best.
     - serious
     - Base of 2.4 units and groups of 3.2, 6.4 and 12.8 (24.8 at code 7).
     - vout_low_ff_hot and vout_low_sf_hot at 95 % of the ideal ladder's best with 20 pF
       pumps (both listed, 0.593 and 0.538 V in the sign-off run on the schematic);
       ``make sweep`` (results/sweep.md).
   * - 29
     - The high range at ff_hot and sf_hot stays near 0.15 V (sign-off run of commit
       5bea21a, schematic).
     - serious
     - A bank of 6.4 units; every switch and short at the off level.
     - vout_high at the five corners, from empty; sf_hot now holds and joins
       vout_high_held, ff_hot stalls at the model's code and is listed.
   * - 33
     - The model's high-range level at the hot corners is one the transistors never reach.
     - minor
     - The transistors now reach it at sf_hot and, at code 0, at ff_hot; the model's
       high-range figure is printed beside vout_high.
     - vout_model and model_error in the high-range rect runs (printed only).
   * - 34
     - An inverter from VOUT to the off level reads a GND pin as 1 while the rail is near
       0 V, so every group and the bank switch on.
     - serious
     - Pins read from VOUT and GND, cross-coupled shifters, and a release detector that
       holds every native line at OFF until the rail passes 0.02 to 0.3 V.
     - function, vout_low and startup from empty at every corner; vout_high from empty in
       the high range; ``make brownout`` (results/brownout.md).
   * - 35
     - The RANGE inverter draws 45 to 150 nA from VOUT into the off level at the cold
       corners.
     - serious
     - Pull-ups sourced from the pin itself; range select's draw counted in bank_power and
       in the model's rail current.
     - bank_power at ss_cold and fs_cold; vout_low and efficiency there; select_power_nw
       printed by rect (23.3 nW at ss_cold in the sign-off run, schematic, against the plan's
       20 nW, is listed).
   * - 36
     - At 1 V input 1.8 V devices see about 2.5 V and bodies are forward biased.
     - serious
     - Thick-oxide cascodes and natives between VOUT and the off level; a stress check in
       rect.
     - stress_pair and stress_body in the 1 V runs of both ranges (both listed: 2.04 V
       across the top bank switch, 0.79 V of body bias in the first 0.1 us, sign-off run,
       schematic);
       stress_pair_held and stress_pair_high_held keep the conditions where it holds.
   * - 37
     - ss_cold's efficiency cannot reach 20 % at the width fs_cold needs.
     - serious
     - Out of reach, as locked; each loss is tabled against the ideal ladder.
     - efficiency at ss_cold; ``make losses`` (results/losses.md).
   * - 39
     - Pump, storage and range capacitors fill the 320 pF of MIM before the off level's
       rectifier.
     - minor
     - Range capacitors of 43.8 pF.
     - MIM total in the README.
   * - 40
     - Typical transistors at 70 C, first condition: 0.643 V and READY after 46.7 us (rect
       in CI, extracted).
     - serious
     - Out of reach beside the required trim groups and range bank; three attempts.
     - vout_low_tt_70c and startup_tt_70c (listed); ``make feasibility``
   * - 41
     - On a carrier loss at tt READY falls at 0.34 V (1 uA), or stays asserted below
       0.48 V until the carrier returns (10 uA).
     - serious
     - None yet. The detector's rebuild.
     - Development runs with the carrier off, extracted; ready_fall_carrier_loss (listed)

Model checks
------------

The review's findings on the model (rows 2 and 9 above) are covered by these tests and
rows.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Check
     - What it covers
     - Where
   * - Known answers of the sine law
     - Eight equal diodes on 10 nF capacitors give the closed form
       8 n phi_t (ln I0(V_P / n phi_t) - ln(1 + I_L / I_S)) within 1 mV, at four
       diode sets and both ranges.
     - tests/model/pico_doubler_model_tb.sv (Icarus), run by tests/test_model.py
   * - READY's hysteresis
     - On a slow carrier ramp up and down, READY rises once at its rise and falls once at
       its fall, and is never high below the fall or low above the rise.
     - the same testbench
   * - Start from empty
     - The output starts at 0 V, READY asserts only above the fall, and the settled level
       equals that of a start from above within 1 mV.
     - the same testbench
   * - Unknown outputs and bad parameters
     - Any unknown READY or non-numeric VOUT out of reset fails; a garbled or incomplete
       parameter file, or a code with no diodes, stops the model.
     - the same testbench; tests/test_model.py
   * - Diode fit over the swing
     - An exponential diode is recovered exactly; a diode with growing reverse current
       gets a larger n; a swing outside the sweep and a diode that does not rectify are
       refused.
     - tests/test_model.py
   * - Model against the schematic
     - model_error at the first condition at the five corners, hot corners included.
     - model_agreement (rect)
   * - Model's code against the transistor optimum
     - Transistor outputs at the model's code and its neighbours.
     - code_choice_low and code_choice_high (code_sweep, stretch); ``make sweep``
   * - A circuit slip that moves the model
     - The third pump capacitor given one unit of sixteen (1.25 pF): the layout script
       draws what the schematic gives, the model reads the smaller capacitor from the
       extracted netlist and its output moves, and the transistors lose the first
       condition's output.
     - tests/faults/pump_capacitor_size.patch (rebuilt by ``make layout``), failing
       vout_low_held

Layout checks
-------------

The multiplier is drawn (layout/multiplier.tcl) and every bench that holds it simulates
its extraction. These checks cover the drawing and the extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Check
     - What it covers
     - Where
   * - Design rules
     - Zero errors in Magic's full rules and in the kit's KLayout deck (one thread).
     - signoff/multiplier.toml, drc
   * - Connectivity and sizes
     - netgen matches the flattened layout against cells/multiplier.spice, sizes within 1 %.
     - signoff/multiplier.toml, lvs
   * - The simulated netlist
     - layout/extract.tcl and tools/merge_parallel.py give the netlist that the benches
       simulate; signoff matches it against the schematic and against its own extraction's
       capacitance. The merge adds fingers' widths and junctions with their orientation,
       names each device after the schematic's and fails on a device that matches none.
     - the extracted key of both configurations; tests/test_merge.py
   * - A layout slip
     - A slip in the interdigitation table gives a pair of G2's fingers to G1 in every
       diode array.
     - tests/faults/layout_slot_table.patch (rebuilt by ``make layout-gds``), failing the
       multiplier's LVS
   * - The rows on the drawn multiplier
     - vout_low, vout_high, efficiency, startup and model_agreement at the five corners,
       and every other row whose bench holds the multiplier, on the extracted netlist; the
       trim switches' drop on the multiplier alone.
     - signoff/pico_doubler.toml; trim_switch_drop in signoff/multiplier.toml
