"""Production trim rule: the code of highest model output at the range's load"""

import re
from pathlib import Path

from measure import decks, diode, inplace, model, spice, waveform

ROOT = Path(__file__).resolve().parent.parent
DETECTOR_BENCH = ROOT / "benches/detector.sp"
CODES = range(8)
RULE = {0: (0.2, 1e-6), 1: (0.3, 10e-6)}
OUTPUT_CAPACITANCE_NAME = "node_{copy}_n4"

# The ladder is characterised at the output level that the model then finds. The native's
# reverse current grows as the stage levels fall, and the range switches take their drive from
# the rail, so at the hot corners the output found rises with the level and a high level can
# hold itself up where a start from empty never reaches it. The level is therefore searched
# from below with the narrowest and widest codes, by the secant method for a fixed count of
# rounds, and every code is then fitted at the level found. Fits follow the model's own
# operating points, damped after the first round, since the native's transfer diodes move their
# mean drop by tens of millivolts between rounds. That leaves the search's outputs some 20 mV of
# scatter, so a search that has not met its tolerance keeps its closest level.
START_LEVEL = {0: 0.3, 1: 0.3}
SEARCH_CODES = (0, 7)
LEVEL_ROUNDS = 8
LEVEL_TOLERANCE = 0.01
LEVEL_SHARE = 0.02
LOWEST_LEVEL = 0.05
SEARCH_FIT_ROUNDS = 2
FIT_ROUNDS = 3
DAMPING = 0.5
MODEL_CYCLES = 3000
STEP = 0.005

# Forward region of the printed in-place figures and of the fit's fallback n
FORWARD = (0.0, 0.12)
IDEALITY_RANGE = (0.6, 8.0)


class TrimError(RuntimeError):
    pass


def sweep_for(vpk):
    """Forward drop of the characterisation: the carrier's whole swing with margin.

    The forward side reaches 0.2 V past the peak, since a diode whose stage has little pump
    capacitance (a stage drawn short of its capacitor) sits forward of the carrier's peak.
    """
    return (round(-(2 * vpk + 0.1), 3), round(vpk + 0.2, 3), STEP)


def echoed_table(text, pattern):
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 2 and re.fullmatch(pattern, fields[0]):
            try:
                values[fields[0]] = float(fields[1])
            except ValueError:
                raise TrimError(f"{fields[0]} is '{fields[1]}', not a number") from None
    return values


class Trim:
    """Block runs, fits and model runs of one range at one corner, in one folder."""

    def __init__(self, folder, setup, temp_c, hirange, corner, say):
        self.folder = Path(folder)
        self.setup = setup
        self.temp_c = temp_c
        self.hirange = hirange
        self.corner = corner
        self.say = say
        self.vpk, self.iload = RULE[hirange]
        self.netlist_text = Path(setup["netlist"]).read_text()
        self.off = None
        self.tables = {}

    def ngspice(self, name, deck):
        try:
            return spice.run(self.folder, name, deck)
        except spice.SpiceError as error:
            raise TrimError(str(error)) from None

    # Off level of the switch lines
    def off_level(self, level):
        """Off level that range select makes from the rule's carrier, held in the DC runs below."""
        if self.off is None:
            text = self.ngspice("off_level", decks.off_level(self.setup, 7, self.hirange, level, self.vpk))
            try:
                self.off = spice.echoed(text, "off_level")
            except spice.SpiceError as error:
                raise TrimError(str(error)) from None
            if not -1.0 < self.off < 0:
                raise TrimError(f"range select's off level is {self.off:.4f} V, not below ground")
            self.say(f"trim: off level {self.off:.4f} V with the rail at {level:.3f} V")
        return self.off

    # Detector and rail loads
    def detector(self):
        """READY's rise and its fall on the slow ramp, from the detector bench with nominal devices."""
        text = self.ngspice("detector", decks.detector_bench(self.setup, DETECTOR_BENCH))
        values = {}
        for name in ("rise", "fall_slow"):
            found = re.findall(rf"^{name} = (\S+)$", text, re.M)
            try:
                values[name] = float(found[-1])
            except (IndexError, ValueError):
                raise TrimError(f"the detector bench printed no number for {name}") from None
        if not (0 < values["fall_slow"] < values["rise"]):
            raise TrimError(f"detector thresholds are not ordered (rise {values['rise']}, fall {values['fall_slow']})")
        return values["rise"], values["fall_slow"]

    def idle(self, code):
        self.ngspice("idle_table", decks.idle_table(self.setup, code, self.hirange, self.off_level(START_LEVEL[self.hirange])))
        table = waveform.read_table(self.folder / "idle.txt", ["rail_current"])
        return list(zip(table[next(iter(table))].tolist(), table["rail_current"].tolist()))

    # Ladder capacitances at the carrier
    def capacitances(self, level):
        text = self.ngspice("capacitance", decks.stray(self.setup, list(CODES), self.hirange, level, self.off_level(level)))
        values = echoed_table(text, r"(node|pump)_\d_\w+")
        result = {}
        for code in CODES:
            try:
                pumps = [(values[f"pump_{code}_{k}"], values[f"node_{code}_a{k}"] - values[f"pump_{code}_{k}"])
                         for k in range(1, inplace.STAGES + 1)]
                stores = [values[f"node_{code}_n{k}"] for k in range(1, inplace.STAGES)]
                output = values[OUTPUT_CAPACITANCE_NAME.format(copy=code)]
            except KeyError as error:
                raise TrimError(f"the capacitance run printed no {error.args[0]}") from None
            if not all(p > 0 and s > -0.01 * p for p, s in pumps) or min(stores + [output]) <= 0:
                raise TrimError(f"code {code}: capacitances {pumps}, {stores}, {output} are not physical")
            result[code] = {"pump": [(p, max(s, 0.0)) for p, s in pumps], "store": stores, "output": output}
        return result

    # Diodes in place
    def characterise(self, code, level):
        """In-place and single-diode tables of one code at one level; a level already run is reused,
        since the search's last level is the level at which every code is then characterised."""
        if (code, level) not in self.tables:
            self.tables[code, level] = self.characterise_run(code, level)
        return self.tables[code, level]

    def characterise_run(self, code, level):
        devices = decks.diode_devices(self.netlist_text, code, self.hirange)
        text = self.ngspice(f"lines_code{code}", decks.selector_lines(self.setup, code, self.hirange, level, self.off_level(level)))
        try:
            line_levels = decks.printed_lines(text)
        except ValueError as error:
            raise TrimError(str(error)) from None
        deck, inplace_columns, single_columns = decks.characterise(
            self.setup, code, self.hirange, level, devices, sweep_for(self.vpk), line_levels)
        name = f"characterise_code{code}"
        self.ngspice(name, deck.replace("characterise.txt", f"{name}.txt"))
        names = [c for n in inplace.DIODES for c in inplace_columns[n]] + list(single_columns.values())
        table = waveform.read_table(self.folder / f"{name}.txt", names)
        drop = table[next(iter(table))]
        return {
            "drop": drop,
            "inplace": {n: -sum(table[c] for c in inplace_columns[n]) for n in inplace.DIODES},
            "alone": {n: -table[single_columns[n]] for n in inplace.DIODES},
        }

    # The rule
    def choose(self):
        binary = self.compile()
        rise, fall = self.detector()
        idle = self.idle(7)

        # Level from below with the end codes
        level, tried = START_LEVEL[self.hirange], []
        for level_round in range(1, LEVEL_ROUNDS + 1):
            tables = {code: self.characterise(code, level) for code in SEARCH_CODES}
            state = self.start_fits(tables, self.capacitances(level), level)
            results, _, _ = self.fit_and_run(binary, state, rise, fall, idle, SEARCH_FIT_ROUNDS)
            found = max(result["vout"] for result in results.values())
            self.say(f"trim: range {self.hirange}, model output {found:.4f} V with the ladder characterised at "
                     f"{level:.4f} V")
            if abs(found - level) <= max(LEVEL_SHARE * found, LEVEL_TOLERANCE):
                break
            tried.append((level, found - level))
            if level_round == LEVEL_ROUNDS:
                level = min(tried, key=lambda pair: abs(pair[1]))[0]
                self.say(f"trim: no level within tolerance after {LEVEL_ROUNDS} levels; the closest, {level:.4f} V, "
                         "is kept")
                break
            level = self.next_level(tried, found)

        # Every code at that level
        tables = {code: self.characterise(code, level) for code in CODES}
        capacitance = self.capacitances(level)
        state = self.start_fits(tables, capacitance, level)
        results, fits, path = self.fit_and_run(binary, state, rise, fall, idle, FIT_ROUNDS)
        best = max(CODES, key=lambda code: results[code]["vout"])
        outputs = " ".join(f"{results[c]['vout']:.4f}" for c in CODES)
        self.say(f"trim: model output {outputs} V at codes 0 to 7, ladder characterised at {level:.4f} V")
        if abs(results[best]["vout"] - level) > max(LEVEL_SHARE * results[best]["vout"], LEVEL_TOLERANCE):
            self.say(f"trim: code {best} gives {results[best]['vout']:.4f} V, away from the characterisation level")
        unsettled = [code for code in CODES if not results[code]["settled"]]
        if unsettled:
            raise TrimError(f"the model had not settled after {MODEL_CYCLES} cycles at codes {unsettled}")
        return {"code": best, "vout": results, "fits": fits, "parameters": path, "level": level,
                "tables": tables, "capacitance": capacitance, "rise": rise, "fall": fall, "binary": binary}

    @staticmethod
    def next_level(tried, found):
        """Secant step on the model's output less the level; a plain step from the first level.

        Until the level is bracketed the secant step goes at most twice the plain step: at tt in
        the high range an unbounded step went from 0.80 V to 1.75 V, where the limiter's shunt
        turned the output's capacitance at the carrier negative.
        """
        if len(tried) >= 2:
            (older, older_gap), (newer, newer_gap) = tried[-2], tried[-1]
            if newer_gap != older_gap:
                step = newer - newer_gap * (newer - older) / (newer_gap - older_gap)
                if LOWEST_LEVEL <= step <= 2.0:
                    if newer_gap * older_gap > 0:
                        bound = newer + 2 * newer_gap
                        step = min(step, bound) if newer_gap > 0 else max(step, bound)
                    return step
        return max(found, LOWEST_LEVEL)

    def compile(self):
        try:
            return model.compile_model(self.folder)
        except model.ModelError as error:
            raise TrimError(str(error)) from None

    def start_fits(self, tables, capacitance, level):
        """Operating points of a ladder at level before the model has run: equal reverse drops."""
        points = {}
        for code in tables:
            pumps = capacitance[code]["pump"]
            points[code] = [(-level / 8, self.vpk * pumps[(d - 1) // 2][0] / sum(pumps[(d - 1) // 2]))
                            for d in inplace.DIODES]
        return {"tables": tables, "capacitance": capacitance, "points": points, "starts": dict.fromkeys(tables, level),
                "rounds": 0}

    def fit_and_run(self, binary, state, rise, fall, idle, rounds):
        """Fit every code's diodes at their operating points, run the model, and move the points."""
        tables, points, starts = state["tables"], state["points"], state["starts"]
        results = {}
        for _ in range(rounds):
            state["rounds"] += 1
            fits = {}
            for code in tables:
                fits[code] = [self.fit(tables[code], d, points[code][d - 1], state["rounds"] == 1, code)
                              for d in inplace.DIODES]
            path = self.folder / "model_parameters.txt"
            path.write_text(self.parameter_text(fits, state["capacitance"], rise, fall, idle))
            for code in tables:
                try:
                    results[code] = model.run(binary, path, self.vpk, self.iload, code, self.hirange, starts[code],
                                              MODEL_CYCLES)
                except model.ModelError as error:
                    raise TrimError(f"code {code}: {error}") from None
                starts[code] = results[code]["vout"]
                found = [results[code]["diodes"][d] for d in inplace.DIODES]
                weight = 1.0 if state["rounds"] == 1 else DAMPING
                points[code] = [tuple(weight * f + (1 - weight) * p for f, p in zip(new, old))
                                for new, old in zip(found, points[code])]
        return results, fits, path

    def fit(self, table, number, point, first, code):
        """I_S and n of one diode at its operating point.

        The first round's points are a guess of equal reverse drops. At ff_hot a wide code's
        natives conduct so much in reverse there that no forward law gives the mean, so that
        round falls back on the forward region; the model's own points are fitted as found.
        """
        try:
            return model.fit_swing(table["drop"], table["inplace"][number], self.temp_c, *point,
                                   fallback=self.forward_ideality(table, number))
        except ValueError as error:
            if not first:
                raise TrimError(f"code {code}: {error}") from None
            try:
                found = forward_fit(table["drop"], table["inplace"][number], self.temp_c)
            except ValueError:
                raise TrimError(f"code {code}: {error}") from None
            self.say(f"trim: code {code}, diode {number}: {error}; the first round takes the forward region's fit")
            return found

    def forward_ideality(self, table, number):
        """n of the forward region, or None where it cannot be fitted."""
        try:
            return forward_fit(table["drop"], table["inplace"][number], self.temp_c)[1]
        except ValueError:
            return None

    def parameter_text(self, fits, capacitance, rise, fall, idle):
        # The model has one pump and store set a range; the codes' small differences in junction
        # capacitance are averaged.
        count = len(CODES)
        pumps = [tuple(sum(capacitance[c]["pump"][k][i] for c in CODES) / count for i in range(2))
                 for k in range(inplace.STAGES)]
        stores = [sum(capacitance[c]["store"][k] for c in CODES) / count for k in range(inplace.STAGES - 1)]
        output = sum(capacitance[c]["output"] for c in CODES) / count
        return model.parameter_text({
            "name": self.corner, "temp": self.temp_c, "rise": rise, "fall": fall, "output": output,
            "store": stores, "pump": {self.hirange: pumps},
            "diodes": {(self.hirange, code): fits[code] for code in fits}, "idle": idle,
        })


def forward_fit(drop, current, temp_c):
    chosen = (drop > FORWARD[0]) & (drop < FORWARD[1])
    return diode.fit_diode(drop[chosen], current[chosen], temp_c, IDEALITY_RANGE)


def forward_fits(table, temp_c):
    """Forward-region fits of one code's diodes, in place and alone."""
    fits, singles = {}, {}
    for number in inplace.DIODES:
        fits[number] = forward_fit(table["drop"], table["inplace"][number], temp_c)
        singles[number] = forward_fit(table["drop"], table["alone"][number], temp_c)
    return fits, singles
