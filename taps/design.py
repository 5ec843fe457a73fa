"""Tap designer for the Becora sampled RC filter.

Run from the project root, one setting per call, for example

    python3 -m taps.design --name bp70 --centre 70e6

Every table records the command that regenerates it (python3 -m taps.bank rebuilds and checks
the whole bank).
"""

import argparse
import dataclasses
import math
import os
import pathlib
import shlex
import sys

# the matrices are tiny, and threaded BLAS only spins the other cores
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

TAP_COUNT = 32
TAP_SPACING = 2.5e-9
CODE_LIMIT = 63

# 50 ohm source plus the 40 ohm select switch, in series with every unit
SOURCE_RESISTANCE = 90.0
UNIT_RESISTANCE = 100e3

# in-circuit unit conductance per pulse at typical: the lowpass bench's g_lsb_from_gain on the
# extracted array, 4.42e-3 (3.36e-3 to 3.41e-3 at slow, 5.26e-3 to 5.36e-3 at fast)
G_LSB = 4.4e-3

# spread of g_lsb over the corners (0.76 to 1.21 of G_LSB measured), with margin
SPREAD_LOW = 0.72
SPREAD_HIGH = 1.28
SPREAD_STEP = 0.02

# the early codes diverge as the passband gain nears 1, because every later pulse
# has already drained most of the charge
PASSBAND_GAIN = 0.9

GUARD = 50e6
BAND_TOP = 200e6
GRID_STEP = 0.5e6
LOWPASS_REFERENCE = 2e6

# header figures use a finer grid than the search, in frequency and in g_lsb
REPORT_STEP = 0.1e6
REPORT_SPREAD_STEP = 0.005

# starts refined by the pair search, best first (all of them)
PAIR_STARTS = 42
PAIR_ROUNDS = 200
PAIR_BATCH = 512

# of the refined starts whose merit reaches this floor (dB), the one of highest passband gain
# within the cap is taken, and the best merit where none reaches it
FLOOR = 40.0

WINDOWS = {
    "blackman": np.blackman(TAP_COUNT + 2)[1:-1],
    "hann": np.hanning(TAP_COUNT + 2)[1:-1],
    "kaiser6": np.kaiser(TAP_COUNT, 6.0),
    "kaiser7": np.kaiser(TAP_COUNT, 7.0),
    "kaiser8": np.kaiser(TAP_COUNT, 8.0),
    "kaiser9": np.kaiser(TAP_COUNT, 9.0),
}
SCALE_FRACTIONS = (1.0, 0.95, 0.9, 0.85, 0.8, 0.75, 0.7)
START_COUNT = len(WINDOWS) * len(SCALE_FRACTIONS)

COMMAND = "python3 -m taps.design"


class DesignError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Setting:
    name: str
    centre: float
    guard: float = GUARD
    spread_low: float = SPREAD_LOW
    spread_high: float = SPREAD_HIGH
    band_top: float = BAND_TOP
    stop_tone: float | None = None
    allowance: float = 0.0
    pair_starts: int = PAIR_STARTS
    floor: float = FLOOR
    g_lsb: float = G_LSB

    def __post_init__(self):
        if not self.name or not self.name.replace("_", "").isalnum():
            raise DesignError(f"setting name '{self.name}' must be letters, digits and underscores")
        if not 0.0 <= self.centre <= 150e6:
            raise DesignError(f"centre {self.centre:g} Hz lies outside 0 to 150 MHz")
        if not 0.0 < self.guard <= 50e6:
            raise DesignError(f"guard band {self.guard:g} Hz must be above 0 and at most 50 MHz")
        if not 0.0 < self.spread_low <= 1.0 <= self.spread_high:
            raise DesignError(f"spread {self.spread_low:g} to {self.spread_high:g} must hold 1")
        if not 0.0 < self.band_top <= BAND_TOP:
            raise DesignError(f"stopband top {self.band_top:g} Hz must be above 0 and at most 200 MHz")
        if self.stop_tone is not None and not 0.0 <= self.stop_tone <= BAND_TOP:
            raise DesignError(f"stop tone {self.stop_tone:g} Hz lies outside 0 to 200 MHz")
        if self.pair_starts < 0:
            raise DesignError("the pair search needs a count of 0 or more starts")
        if not 0.0 < self.g_lsb < 0.1:
            raise DesignError(f"g_lsb {self.g_lsb:g} is not a charge fraction per unit")
        if stopband_edges(self.centre, self.guard, self.band_top) == []:
            raise DesignError("the guard band leaves no stopband")

    @property
    def reference(self):
        """Frequency at which the passband gain is taken."""
        return self.centre if self.centre else LOWPASS_REFERENCE

    @property
    def spread_points(self):
        return round((self.spread_high - self.spread_low) / SPREAD_STEP) + 1


def tap_times():
    return np.arange(TAP_COUNT) * TAP_SPACING


def conductance(code, g_lsb=G_LSB):
    """Charge fraction moved by one pulse of a code (sign ignored)."""
    magnitude = np.abs(code)
    return magnitude * g_lsb / (1.0 + magnitude * SOURCE_RESISTANCE / UNIT_RESISTANCE)


def magnitude_for(g, g_lsb=G_LSB):
    """Continuous code magnitude that gives conductance g."""
    return g / (g_lsb - g * SOURCE_RESISTANCE / UNIT_RESISTANCE)


def taps_from_codes(codes, g_lsb=G_LSB):
    """Tap weights h[k] = g_k * prod over n > k of (1 - |g_n|), one row per g_lsb."""
    codes = np.asarray(codes, dtype=float)
    g_lsb = np.atleast_1d(np.asarray(g_lsb, dtype=float))
    g = np.sign(codes)[None, :] * conductance(codes[None, :], g_lsb[:, None])
    remaining = 1.0 - np.abs(g)
    decay = np.ones_like(g)
    decay[:, :-1] = np.cumprod(remaining[:, ::-1], axis=1)[:, ::-1][:, 1:]
    taps = g * decay
    return taps[0] if taps.shape[0] == 1 else taps


def batch_taps(codes, g_lsb):
    """Tap weights of many code sets at once, shape (sets, g_lsb points, taps)."""
    codes = np.asarray(codes, dtype=float)
    g = np.sign(codes)[:, None, :] * conductance(codes[:, None, :], np.asarray(g_lsb)[None, :, None])
    decay = np.ones_like(g)
    decay[:, :, :-1] = np.cumprod((1.0 - np.abs(g))[:, :, ::-1], axis=2)[:, :, ::-1][:, :, 1:]
    return g * decay


def codes_from_taps(taps, g_lsb=G_LSB, rounded=True):
    """Solve the tap equation from the last tap backwards."""
    codes = np.zeros(TAP_COUNT)
    decay = 1.0
    for k in range(TAP_COUNT - 1, -1, -1):
        magnitude = magnitude_for(abs(taps[k]) / decay, g_lsb)
        if rounded:
            magnitude = min(round(magnitude), CODE_LIMIT)
        codes[k] = math.copysign(magnitude, taps[k])
        decay *= 1.0 - conductance(magnitude, g_lsb)
    return codes.astype(int) if rounded else codes


def response(taps, frequencies):
    """|H(f)| of one tap set (or one per row)."""
    phasors = np.exp(2j * np.pi * np.outer(tap_times(), np.atleast_1d(frequencies)))
    return np.abs(np.asarray(taps) @ phasors)


def stopband_edges(centre, guard, top=BAND_TOP):
    """Closed stopband intervals (low, high) in Hz."""
    edges = []
    if centre - guard >= 0.0:
        edges.append((0.0, centre - guard))
    if centre + guard <= top:
        edges.append((centre + guard, top))
    return edges


def stopband_frequencies(centre, guard, top=BAND_TOP, step=GRID_STEP):
    """Grid points at least the guard band away from the centre and from its mirror."""
    grid = np.arange(0.0, top + step / 2, step)
    grid = np.unique(np.concatenate((grid, [edge for band in stopband_edges(centre, guard, top) for edge in band])))
    keep = (np.abs(grid - centre) >= guard) & (np.abs(grid + centre) >= guard) & (grid <= top)
    return grid[keep]


def spread(setting, step=SPREAD_STEP):
    points = round((setting.spread_high - setting.spread_low) / step) + 1
    return setting.g_lsb * np.linspace(setting.spread_low, setting.spread_high, points)


class Merit:
    """Worst rejection of one setting over its g_lsb spread, in dB."""

    def __init__(self, setting, step=GRID_STEP, spread_step=SPREAD_STEP):
        self.setting = setting
        self.stopband = stopband_frequencies(setting.centre, setting.guard, setting.band_top, step)
        named = [setting.reference] + ([setting.stop_tone] if setting.stop_tone is not None else [])
        self.frequencies = np.concatenate((named, self.stopband))
        self.named = len(named)
        self.phasors = np.exp(2j * np.pi * np.outer(tap_times(), self.frequencies))
        self.cosine, self.sine = self.phasors.real.copy(), self.phasors.imag.copy()
        self.g_lsb = spread(setting, spread_step)

    def rejection(self, codes):
        """Rejection of the stop tone (or None) and of the worst stopband point, per g_lsb."""
        taps = np.atleast_2d(taps_from_codes(codes, self.g_lsb))
        magnitude = np.abs(taps @ self.phasors)
        passband, band = magnitude[:, 0], magnitude[:, self.named:].max(axis=1)
        tone = 20 * np.log10(passband / magnitude[:, 1]) if self.named == 2 else None
        return tone, 20 * np.log10(passband / band)

    def __call__(self, codes):
        tone, band = self.rejection(codes)
        if tone is None:
            return band.min()
        return np.minimum(tone, band + self.setting.allowance).min()

    def many(self, code_sets):
        """Merit of many code sets at once, for the pair search."""
        taps = batch_taps(code_sets, self.g_lsb)
        power = (taps @ self.cosine) ** 2 + (taps @ self.sine) ** 2
        band = 10 * np.log10(power[:, :, 0] / power[:, :, self.named:].max(axis=2))
        if self.named == 1:
            return band.min(axis=1)
        tone = 10 * np.log10(power[:, :, 0] / power[:, :, 1])
        return np.minimum(tone, band + self.setting.allowance).min(axis=1)


def prototype(setting, window):
    times = tap_times()
    shape = WINDOWS[window].copy()
    if setting.centre:
        # carrier centred on the window keeps the taps symmetric about it
        shape *= np.cos(2 * np.pi * setting.centre * (times - times.mean()))
    return shape


def largest_scale(shape, setting):
    """Largest scale whose exact codes stay within range and below the passband gain."""
    g_lsb = setting.g_lsb

    def fits(scale):
        taps = shape * scale
        with np.errstate(all="ignore"):
            codes = codes_from_taps(taps, g_lsb, rounded=False)
        return (np.all(np.isfinite(codes)) and np.abs(codes).max() <= CODE_LIMIT
                and np.all(codes * np.sign(shape) >= 0)
                and response(taps, setting.reference)[0] <= PASSBAND_GAIN)

    low, high = 0.0, 1.0
    while fits(high):
        high *= 2.0
    for _ in range(50):
        middle = 0.5 * (low + high)
        if fits(middle):
            low = middle
        else:
            high = middle
    return low


def search(codes, merit):
    """Step single codes by one until no step improves the worst case."""
    codes = np.array(codes, dtype=int)
    best = merit(codes)
    improved = True
    while improved:
        improved = False
        for k in range(TAP_COUNT):
            for step in (-1, 1):
                trial = codes.copy()
                trial[k] += step
                if abs(trial[k]) > CODE_LIMIT:
                    continue
                value = merit(trial)
                if value > best + 1e-9:
                    codes, best, improved = trial, value, True
    return codes, best


def pair_moves():
    moves = []
    for first in range(TAP_COUNT):
        for second in range(first + 1, TAP_COUNT):
            for first_step in (-1, 1):
                for second_step in (-1, 1):
                    move = np.zeros(TAP_COUNT, dtype=int)
                    move[first], move[second] = first_step, second_step
                    moves.append(move)
    return np.array(moves)


def pair_search(codes, merit):
    """Take the best step of two codes at once, then single steps, until neither improves."""
    codes, best = search(codes, merit)
    moves = pair_moves()
    for _ in range(PAIR_ROUNDS):
        trials = codes[None, :] + moves
        trials = trials[np.abs(trials).max(axis=1) <= CODE_LIMIT]
        values = np.concatenate([merit.many(trials[start:start + PAIR_BATCH])
                                 for start in range(0, len(trials), PAIR_BATCH)])
        pick = int(values.argmax())
        if values[pick] <= best + 1e-9:
            break
        codes, best = search(trials[pick], merit)
    return codes, best


def design(setting):
    """Best table over the candidate windows and scales."""
    merit = Merit(setting)
    starts = []
    for window in WINDOWS:
        shape = prototype(setting, window)
        scale = largest_scale(shape, setting)
        for fraction in SCALE_FRACTIONS:
            start = codes_from_taps(shape * scale * fraction, setting.g_lsb)
            codes, value = search(start, merit)
            starts.append({"codes": codes, "merit": value, "window": window, "fraction": fraction})

    # stable sorts, so equal merits keep the window and scale order
    starts.sort(key=lambda start: -start["merit"])
    if not setting.pair_starts:
        return starts[0]
    refined = []
    for start in starts[:setting.pair_starts]:
        codes, value = pair_search(start["codes"], merit)
        refined.append(dict(start, codes=codes, merit=value, gain=passband_gain(codes, setting)))
    refined.sort(key=lambda result: -result["merit"])
    best = refined[0]
    reaching = [result for result in refined if result["merit"] >= setting.floor and result["gain"] <= PASSBAND_GAIN]
    choice = max(reaching, key=lambda result: result["gain"]) if reaching else best
    return dict(choice, best=best["merit"])


def passband_gain(codes, setting):
    return response(taps_from_codes(codes, setting.g_lsb), setting.reference)[0]


def figures(codes, setting, **changes):
    """Worst-case figures of a table on the report grid, for its setting or one with changes."""
    report = dataclasses.replace(setting, **changes)
    merit = Merit(report, REPORT_STEP, REPORT_SPREAD_STEP)
    tone, band = merit.rejection(codes)
    worst = int(band.argmin())
    taps = taps_from_codes(codes, merit.g_lsb[worst])
    return {
        "stopband": band[worst],
        "at": merit.stopband[response(taps, merit.stopband).argmax()],
        "g_lsb": merit.g_lsb[worst] / setting.g_lsb,
        "tone": None if tone is None else tone.min(),
        "gain": response(taps_from_codes(codes, setting.g_lsb), setting.reference)[0],
    }


def hertz(value):
    """Frequency as the command line takes it, exact on reading back."""
    if value == 0:
        return "0"
    text = repr(value / 1e6).removesuffix(".0") + "e6"
    return text if float(text) == value else repr(value)


def command(setting):
    """Generator command of a setting, options in a fixed order."""
    words = [COMMAND, "--name", setting.name, "--centre", hertz(setting.centre),
             "--guard", hertz(setting.guard), "--spread", repr(setting.spread_low), repr(setting.spread_high)]
    if setting.band_top != BAND_TOP:
        words += ["--stopband-top", hertz(setting.band_top)]
    if setting.stop_tone is not None:
        words += ["--stop-tone", hertz(setting.stop_tone), "--allowance", repr(setting.allowance)]
    if setting.pair_starts != PAIR_STARTS:
        words += ["--pair-starts", str(setting.pair_starts)]
    if setting.floor != FLOOR:
        words += ["--floor", repr(setting.floor)]
    if setting.g_lsb != G_LSB:
        words += ["--g-lsb", repr(setting.g_lsb)]
    return " ".join(words)


def megahertz(value):
    return f"{value / 1e6:g} MHz"


def band_text(setting):
    return " and ".join(megahertz(low) if low == high else f"{low / 1e6:g} to {megahertz(high)}"
                        for low, high in stopband_edges(setting.centre, setting.guard, setting.band_top))


def header(setting, result):
    found = figures(result["codes"], setting)
    if setting.stop_tone is None:
        goal = "merit: worst stopband rejection over the spread"
    else:
        goal = (f"merit: {megahertz(setting.stop_tone)} stop tone, with the stopband held within"
                f" {setting.allowance:g} dB of it")
    if setting.pair_starts:
        goal += f", pair search on the best {min(setting.pair_starts, START_COUNT)} of {START_COUNT} starts"
        choice = (f"choice: highest passband gain up to {PASSBAND_GAIN:g} among the tables reaching"
                  f" {setting.floor:g} dB (best merit found {result['best']:.1f} dB)")
    else:
        choice = f"choice: best merit, scales capped at a passband gain of {PASSBAND_GAIN:g}"
    worst = (f"worst case on a {REPORT_STEP / 1e6:g} MHz grid: stopband {found['stopband']:.1f} dB"
             f" ({megahertz(found['at'])} at {found['g_lsb']:.3f} g_lsb)")
    if found["tone"] is not None:
        worst += f", {megahertz(setting.stop_tone)} tone {found['tone']:.1f} dB"
    lines = [
        "# generated by the tap designer from the project root with the command below, do not edit",
        f"# command: {command(setting)}",
        f"# centre {megahertz(setting.centre)}, passband gain at {megahertz(setting.reference)},"
        f" guard band {megahertz(setting.guard)}, stopband {band_text(setting)}",
        f"# g_lsb {setting.g_lsb:g} searched over {setting.spread_low:g} to {setting.spread_high:g} of it"
        f" in {setting.spread_points} points, source {SOURCE_RESISTANCE:g} ohm, unit {UNIT_RESISTANCE:g} ohm",
        f"# {goal}",
        f"# {choice}",
        f"# start {result['window']} window at {100 * result['fraction']:g} % of the largest scale,"
        f" nominal passband gain {found['gain']:.3f}",
        f"# {worst}",
    ]
    whole = {"spread_low": SPREAD_LOW, "spread_high": SPREAD_HIGH, "band_top": BAND_TOP}
    if any(getattr(setting, key) != value for key, value in whole.items()):
        corners = figures(result["codes"], setting, **whole)
        lines.append(f"# whole stopband ({band_text(dataclasses.replace(setting, **whole))}) over the corner"
                     f" spread of {SPREAD_LOW:g} to {SPREAD_HIGH:g} g_lsb: {corners['stopband']:.1f} dB"
                     f" ({megahertz(corners['at'])} at {corners['g_lsb']:.3f} g_lsb)")
    return lines, found


def write_table(folder, setting, result):
    lines, found = header(setting, result)
    lines.append("# tap code")
    lines += [f"{k} {int(code)}" for k, code in enumerate(result["codes"])]
    path = pathlib.Path(folder) / f"{setting.name}.txt"
    path.write_text("\n".join(lines) + "\n")
    return path, found


class CommandParser(argparse.ArgumentParser):
    """Parser of a recorded command, which raises instead of leaving."""

    def error(self, message):
        raise DesignError(message)


def parser(kind=argparse.ArgumentParser):
    options = kind(prog=COMMAND, description="Generate one Becora tap table.")
    options.add_argument("--name", required=True, help="setting name, also the table's file name")
    options.add_argument("--centre", type=float, required=True, help="centre frequency in Hz, 0 for the lowpass")
    options.add_argument("--guard", type=float, default=GUARD, help="guard band around the centre and its mirror, Hz")
    options.add_argument("--spread", type=float, nargs=2, default=(SPREAD_LOW, SPREAD_HIGH), metavar=("LOW", "HIGH"),
                         help="g_lsb spread searched, as fractions of g_lsb")
    options.add_argument("--stopband-top", type=float, default=BAND_TOP, help="highest stopband frequency, Hz")
    options.add_argument("--stop-tone", type=float, help="named stop tone in the merit, Hz")
    options.add_argument("--allowance", type=float, default=0.0,
                         help="dB by which the stopband may trail the stop tone in the merit")
    options.add_argument("--pair-starts", type=int, default=PAIR_STARTS, help="starts refined by the pair search")
    options.add_argument("--floor", type=float, default=FLOOR,
                         help="rejection in dB above which the search takes the highest passband gain")
    options.add_argument("--g-lsb", type=float, default=G_LSB, help="unit conductance per pulse including C1")
    options.add_argument("--out", default=str(pathlib.Path(__file__).resolve().parent), help="output folder")
    return options


def setting_from(arguments):
    """Setting of a parsed command line; the allowance needs a stop tone."""
    if arguments.stop_tone is None and arguments.allowance:
        raise DesignError("--allowance applies only with --stop-tone")
    return Setting(name=arguments.name, centre=arguments.centre, guard=arguments.guard,
                   spread_low=arguments.spread[0], spread_high=arguments.spread[1],
                   band_top=arguments.stopband_top, stop_tone=arguments.stop_tone,
                   allowance=arguments.allowance, pair_starts=arguments.pair_starts, floor=arguments.floor,
                   g_lsb=arguments.g_lsb)


def setting_from_command(text):
    """Setting of a recorded generator command, which must be in its own canonical form."""
    try:
        words = shlex.split(text)
    except ValueError as error:
        raise DesignError(f"'{text}' does not split into words: {error}") from None
    if words[:3] != COMMAND.split():
        raise DesignError(f"'{text}' is not a '{COMMAND}' command")
    if any(word.startswith("--out") for word in words):
        raise DesignError(f"'{text}' names an output folder")
    try:
        arguments = parser(CommandParser).parse_args(words[3:])
        setting = setting_from(arguments)
    except (DesignError, SystemExit) as error:
        raise DesignError(f"'{text}' does not parse: {error}") from None
    if command(setting) != text:
        raise DesignError(f"'{text}' is not in canonical form, which is '{command(setting)}'")
    return setting


def main(argv=None):
    options = parser()
    arguments = options.parse_args(argv)
    try:
        setting = setting_from(arguments)
    except DesignError as error:
        options.error(str(error))
    result = design(setting)
    pathlib.Path(arguments.out).mkdir(parents=True, exist_ok=True)
    path, found = write_table(arguments.out, setting, result)
    print(f"{setting.name}: stopband {found['stopband']:.1f} dB worst case, nominal passband gain "
          f"{found['gain']:.3f}, {result['window']} at {result['fraction']:g}, written to {path}")


if __name__ == "__main__":
    main(sys.argv[1:])
