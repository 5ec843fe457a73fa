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
from scipy.signal import windows  # noqa: E402

from . import corners as corner_file  # noqa: E402

TAP_COUNT = 32
TAP_SPACING = 2.5e-9
CODE_LIMIT = 63

# first-order tap equation of the specification, which maps a prototype to codes
SOURCE_RESISTANCE = 90.0
UNIT_RESISTANCE = 100e3
G_LSB = 4.4e-3

# every parameter set is also searched at these factors on its unit conductance
MARGIN = (1.0, 0.97, 1.03)
PASS_GAIN_FLOOR = 0.5

# the early codes diverge as the passband gain nears 1, because every later pulse
# has already drained most of the charge
PASSBAND_GAIN = 0.9

GUARD = 50e6
BAND_TOP = 200e6
GRID_STEP = 0.5e6
REPORT_STEP = 0.1e6
LOWPASS_REFERENCE = 2e6

WINDOWS = {
    "blackman": np.blackman(TAP_COUNT + 2)[1:-1],
    "hann": np.hanning(TAP_COUNT + 2)[1:-1],
    **{f"kaiser{beta}": np.kaiser(TAP_COUNT, beta) for beta in (5, 6, 7, 8, 9, 10)},
    **{f"chebwin{level}": windows.chebwin(TAP_COUNT, level) for level in (45, 50, 55, 60, 65)},
}
SCALE_FRACTIONS = (1.0, 0.9, 0.8, 0.7, 0.6)

# starts refined by pair steps
PAIR_STARTS = 14
PAIR_ROUNDS = 100
MOVE_BATCH = 256

CORNERS = "taps/corners.txt"
ROOT = pathlib.Path(__file__).resolve().parent.parent
COMMAND = "python3 -m taps.design"


class DesignError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Setting:
    name: str
    centre: float
    guard: float = GUARD
    corners: str = CORNERS

    def __post_init__(self):
        if not self.name or not self.name.replace("_", "").isalnum():
            raise DesignError(f"setting name '{self.name}' must be letters, digits and underscores")
        if not 0.0 <= self.centre <= 150e6:
            raise DesignError(f"centre {self.centre:g} Hz lies outside 0 to 150 MHz")
        if not 0.0 < self.guard <= 50e6:
            raise DesignError(f"guard band {self.guard:g} Hz must be above 0 and at most 50 MHz")
        if not self.corners or any(character.isspace() for character in self.corners):
            raise DesignError(f"corners file '{self.corners}' must be a path without spaces")

    @property
    def reference(self):
        """Frequency at which the passband gain is taken."""
        return self.centre if self.centre else LOWPASS_REFERENCE

    def parameter_sets(self):
        """Corner sets of the setting's corners file, and its runs line."""
        path = pathlib.Path(self.corners)
        try:
            found = corner_file.load_corners(path if path.is_absolute() else ROOT / path)
        except corner_file.CornerError as error:
            raise DesignError(str(error)) from None
        return found


def tap_times():
    return np.arange(TAP_COUNT) * TAP_SPACING


# first-order tap equation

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


# stopband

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


# pulse transfer of the circuit

def pulse_transfer(item, frequencies):
    """Per code magnitude 0 to 63: the factor kept of the set's voltage and the drive of a tone
    e^(j omega t) that starts the pulse at t = 0, shapes (64,) and (64, frequencies)."""
    magnitude = np.arange(CODE_LIMIT + 1, dtype=float)
    omega = 2 * np.pi * np.asarray(frequencies, dtype=float)

    # c1 share at the pulse start
    junction = magnitude * item.c1_unit
    total = item.capacitance + junction
    kept = item.capacitance / total

    # exponential settling through the branch and the series resistance
    g = magnitude * item.g_unit
    a = item.width * g / ((1.0 + g * item.r_series) * total)
    rate = a / item.width
    decay = np.exp(-a)
    with np.errstate(invalid="ignore", divide="ignore"):
        rise = rate[:, None] * (np.exp(1j * omega * item.width)[None, :] - decay[:, None]) / (
            rate[:, None] + 1j * omega[None, :])
    drive = (decay * junction / total)[:, None] + rise
    drive[0] = 0.0
    return decay * kept, drive


def sweep_response(codes, item, frequencies):
    """Complex response of one code set on one parameter set, tap 0 starting at t = 0."""
    codes = np.asarray(codes, dtype=int)
    kept, drive = pulse_transfer(item, frequencies)
    weights = np.ones(TAP_COUNT)
    weights[:-1] = np.cumprod(kept[np.abs(codes)][::-1])[::-1][1:]
    phasors = np.exp(2j * np.pi * np.outer(tap_times(), np.atleast_1d(frequencies)))
    return (weights * np.sign(codes)) @ (drive[np.abs(codes)] * phasors)


class Evaluator:
    """Responses of code sets on every parameter set at the setting's frequencies. Frequency 0
    is the pass reference and the rest the stopband."""

    def __init__(self, setting, sets, step=GRID_STEP):
        self.setting = setting
        self.sets = list(sets)
        self.stopband = stopband_frequencies(setting.centre, setting.guard, BAND_TOP, step)
        self.frequencies = np.concatenate(([setting.reference], self.stopband))
        self.phasors = np.exp(2j * np.pi * np.outer(tap_times(), self.frequencies))
        kept, drive = zip(*(pulse_transfer(item, self.frequencies) for item in self.sets))
        self.kept = np.array(kept)
        self.drive = np.array(drive)

    def state(self, codes):
        """Terms of the response sum of one code set: weights (sets, taps), terms and prefix sums
        (sets, taps, frequencies), and the response (sets, frequencies)."""
        codes = np.asarray(codes, dtype=int)
        magnitude = np.abs(codes)
        kept = self.kept[:, magnitude]
        weights = np.ones_like(kept)
        weights[:, :-1] = np.cumprod(kept[:, ::-1], axis=1)[:, ::-1][:, 1:]
        terms = (weights * np.sign(codes))[:, :, None] * self.drive[:, magnitude, :] * self.phasors[None]
        prefix = np.cumsum(terms, axis=1)
        return {"codes": codes, "kept": kept, "weights": weights, "prefix": prefix, "total": prefix[:, -1, :]}

    def responses(self, codes):
        return self.state(codes)["total"]

    def changed(self, state, last, last_codes, first=None, first_codes=None):
        """Responses (moves, sets, frequencies) after each move sets tap last[m] to last_codes[m],
        and tap first[m] < last[m] to first_codes[m] where given, from the current prefix sums."""
        prefix, weights, kept = state["prefix"], state["weights"], state["kept"]
        before = np.concatenate((np.zeros_like(prefix[:, :1]), prefix), axis=1)

        def term(tap, code):
            magnitude = np.abs(code)
            new = weights[:, tap, None] * np.sign(code)[None, :, None] * self.drive[:, magnitude, :] * self.phasors[tap][None]
            return new, self.kept[:, magnitude] / kept[:, tap]

        last_term, last_ratio = term(last, last_codes)
        inner = before[:, last, :]
        if first is not None:
            first_term, first_ratio = term(first, first_codes)
            inner = inner - before[:, first + 1, :] + first_term + first_ratio[:, :, None] * before[:, first, :]
        after = state["total"][:, None, :] - before[:, last + 1, :]
        return (after + last_term + last_ratio[:, :, None] * inner).transpose(1, 0, 2)


class Merit:
    """Worst stopband rejection of one setting over its parameter sets, in dB. Set 0 is the
    nominal one, whose passband gain must reach the floor."""

    def __init__(self, setting, sets=None, margin=MARGIN, step=GRID_STEP):
        if sets is None:
            sets = setting.parameter_sets().sets
        self.corner_sets = list(sets)
        self.margin = tuple(margin)
        self.evaluator = Evaluator(setting, [item.scaled(factor) for item in sets for factor in margin], step)
        self.stopband = self.evaluator.stopband

    def rejection(self, responses):
        """Rejection in dB per parameter set, over the last axis of responses."""
        magnitude = np.abs(responses)
        return 20 * np.log10(magnitude[..., 0] / magnitude[..., 1:].max(axis=-1))

    def value(self, responses):
        """Merit of responses (..., sets, frequencies). A nominal passband gain under the floor costs
        1000 dB per unit, so that a search from such a start climbs back over it."""
        shortfall = np.maximum(PASS_GAIN_FLOOR - np.abs(responses[..., 0, 0]), 0.0)
        return self.rejection(responses).min(axis=-1) - 1000.0 * shortfall

    def __call__(self, codes):
        return float(self.value(self.evaluator.responses(codes)))

    def pass_gain(self, codes):
        return float(abs(self.evaluator.responses(codes)[0, 0]))


# searches

def single_moves(codes):
    taps = np.repeat(np.arange(TAP_COUNT), 2)
    new = codes[taps] + np.tile([-1, 1], TAP_COUNT)
    keep = np.abs(new) <= CODE_LIMIT
    return taps[keep], new[keep]


def pair_moves(codes):
    first, last = np.triu_indices(TAP_COUNT, 1)
    first, last = np.repeat(first, 4), np.repeat(last, 4)
    first_new = codes[first] + np.tile([-1, -1, 1, 1], len(first) // 4)
    last_new = codes[last] + np.tile([-1, 1, -1, 1], len(last) // 4)
    keep = (np.abs(first_new) <= CODE_LIMIT) & (np.abs(last_new) <= CODE_LIMIT)
    return first[keep], first_new[keep], last[keep], last_new[keep]


def best_move(codes, merit, pairs):
    """Best single (or pair) step from codes: its codes and merit."""
    state = merit.evaluator.state(codes)
    if pairs:
        first, first_new, last, last_new = pair_moves(codes)
    else:
        last, last_new = single_moves(codes)
        first = first_new = None
    values = []
    for start in range(0, len(last), MOVE_BATCH):
        window = slice(start, start + MOVE_BATCH)
        responses = merit.evaluator.changed(state, last[window], last_new[window],
                                            None if first is None else first[window],
                                            None if first is None else first_new[window])
        values.append(merit.value(responses))
    values = np.concatenate(values)
    pick = int(values.argmax())
    trial = codes.copy()
    trial[last[pick]] = last_new[pick]
    if first is not None:
        trial[first[pick]] = first_new[pick]
    return trial, float(values[pick])


def step_search(codes, merit, pairs=False, rounds=TAP_COUNT * CODE_LIMIT):
    """Take the best step of one code (or of two) by one while it improves the merit."""
    codes = np.array(codes, dtype=int)
    best = merit(codes)
    for _ in range(rounds):
        trial, value = best_move(codes, merit, pairs)
        if value <= best + 1e-9:
            break
        codes, best = trial, value
        if pairs:
            codes, best = step_search(codes, merit)
    return codes, best


# starts

def prototype(setting, window):
    times = tap_times()
    shape = WINDOWS[window].copy()
    if setting.centre:
        # carrier centred on the window keeps the taps symmetric about it
        shape *= np.cos(2 * np.pi * setting.centre * (times - times.mean()))
    return shape


def mapping_g_lsb(item):
    """Charge fraction of one unit in one pulse at a parameter set, for the first-order mapping."""
    return (item.width * item.g_unit / (1 + item.g_unit * item.r_series) + item.c1_unit) / item.capacitance


def largest_scale(shape, reference, g_lsb):
    """Largest scale whose exact codes stay within range and below the passband gain."""

    def fits(scale):
        taps = shape * scale
        with np.errstate(all="ignore"):
            codes = codes_from_taps(taps, g_lsb, rounded=False)
        return (np.all(np.isfinite(codes)) and np.abs(codes).max() <= CODE_LIMIT
                and np.all(codes * np.sign(shape) >= 0)
                and response(taps, reference)[0] <= PASSBAND_GAIN)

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


def design(setting, merit=None):
    """Best table over the starts, each climbed by single steps and the best of them by pair steps."""
    merit = merit or Merit(setting)
    g_lsb = mapping_g_lsb(merit.corner_sets[0])
    starts = []
    for window in WINDOWS:
        shape = prototype(setting, window)
        scale = largest_scale(shape, setting.reference, g_lsb)
        for fraction in SCALE_FRACTIONS:
            codes, value = step_search(codes_from_taps(shape * scale * fraction, g_lsb), merit)
            starts.append({"codes": codes, "merit": value, "window": window, "fraction": fraction})

    # stable sorts, so equal merits keep the window and scale order
    starts.sort(key=lambda start: -start["merit"])
    refined = []
    for start in starts[:PAIR_STARTS]:
        codes, value = step_search(start["codes"], merit, pairs=True, rounds=PAIR_ROUNDS)
        refined.append(dict(start, codes=codes, merit=value))
    refined.sort(key=lambda result: -result["merit"])
    return refined[0]


# header

def figures(codes, setting, sets=None):
    """Per corner set on the report grid: rejection, its frequency and the passband gain, and
    the worst rejection with the unit conductance off by the margin."""
    merit = Merit(setting, sets, MARGIN, REPORT_STEP)
    responses = merit.evaluator.responses(codes)
    rejection = merit.rejection(responses)
    count = len(merit.margin)
    rows = []
    for index, item in enumerate(merit.corner_sets):
        row = index * count
        at = merit.stopband[np.abs(responses[row, 1:]).argmax()]
        rows.append({"set": item, "stopband": rejection[row], "at": at, "gain": abs(responses[row, 0])})
    return rows, rejection.min()


def hertz(value):
    """Frequency as the command line takes it, exact on reading back."""
    if value == 0:
        return "0"
    text = repr(value / 1e6).removesuffix(".0") + "e6"
    return text if float(text) == value else repr(value)


def command(setting):
    """Generator command of a setting, options in a fixed order."""
    words = [COMMAND, "--name", setting.name, "--centre", hertz(setting.centre), "--guard", hertz(setting.guard)]
    if setting.corners != CORNERS:
        words += ["--corners", setting.corners]
    return " ".join(words)


def megahertz(value):
    return f"{value / 1e6:g} MHz"


def band_text(setting):
    return " and ".join(megahertz(low) if low == high else f"{low / 1e6:g} to {megahertz(high)}"
                        for low, high in stopband_edges(setting.centre, setting.guard))


def worst_line(row):
    item = row["set"]
    return (f"# worst stopband: {row['stopband']:.1f} dB at {row['at'] / 1e6:g} MHz,"
            f" corner {item.corner}, {item.temperature} C")


def header(setting, result, found=None):
    found = found or setting.parameter_sets()
    rows, margin_worst = figures(result["codes"], setting, found.sets)
    worst = min(rows, key=lambda row: row["stopband"])
    nominal = rows[0]
    factors = ", ".join(f"{factor:g}" for factor in sorted(MARGIN))
    lines = [
        "# generated by the tap designer from the project root with the command below, do not edit",
        f"# command: {command(setting)}",
        f"# centre {megahertz(setting.centre)}, passband gain at {megahertz(setting.reference)},"
        f" guard band {megahertz(setting.guard)}, stopband {band_text(setting)}",
        f"# parameter sets: {setting.corners}, from the runs {found.runs}",
        f"# merit: worst stopband rejection over {len(found.sets)} sets at {factors} of their unit conductance,"
        f" {GRID_STEP / 1e6:g} MHz grid, nominal passband gain at least {PASS_GAIN_FLOOR:g}",
        f"# search: single steps from {len(WINDOWS) * len(SCALE_FRACTIONS)} starts, pair steps on the best {PAIR_STARTS},"
        f" kept {result['window']} at {100 * result['fraction']:g} % of the largest scale",
        f"# figures on a {REPORT_STEP / 1e6:g} MHz grid, at each set's own unit conductance",
        worst_line(worst),
        f"# worst stopband with the unit conductance at {factors} of each set: {margin_worst:.1f} dB",
        f"# nominal passband gain: {nominal['gain']:.3f} at {nominal['set'].name}",
    ]
    for row in rows:
        lines.append(f"# {row['set'].name}: stopband {row['stopband']:.1f} dB at {megahertz(row['at'])},"
                     f" passband gain {row['gain']:.3f}")
    return lines, {"stopband": worst["stopband"], "at": worst["at"], "set": worst["set"].name,
                   "gain": nominal["gain"], "margin": margin_worst}


def write_table(folder, setting, result, found=None):
    lines, summary = header(setting, result, found)
    lines.append("# tap code")
    lines += [f"{k} {int(code)}" for k, code in enumerate(result["codes"])]
    path = pathlib.Path(folder) / f"{setting.name}.txt"
    path.write_text("\n".join(lines) + "\n")
    return path, summary


class CommandParser(argparse.ArgumentParser):
    """Parser of a recorded command, which raises instead of leaving."""

    def error(self, message):
        raise DesignError(message)


def parser(kind=argparse.ArgumentParser):
    options = kind(prog=COMMAND, description="Generate one Becora tap table.")
    options.add_argument("--name", required=True, help="setting name, also the table's file name")
    options.add_argument("--centre", type=float, required=True, help="centre frequency in Hz, 0 for the lowpass")
    options.add_argument("--guard", type=float, default=GUARD, help="guard band around the centre and its mirror, Hz")
    options.add_argument("--corners", default=CORNERS, help="parameter sets, relative to the project root")
    options.add_argument("--out", default=str(pathlib.Path(__file__).resolve().parent), help="output folder")
    return options


def setting_from(arguments):
    return Setting(name=arguments.name, centre=arguments.centre, guard=arguments.guard, corners=arguments.corners)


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
        found = setting.parameter_sets()
    except DesignError as error:
        options.error(str(error))
    result = design(setting, Merit(setting, found.sets))
    pathlib.Path(arguments.out).mkdir(parents=True, exist_ok=True)
    path, summary = write_table(arguments.out, setting, result, found)
    print(f"{setting.name}: worst stopband {summary['stopband']:.1f} dB at {megahertz(summary['at'])} ({summary['set']}),"
          f" {summary['margin']:.1f} dB with the margin, nominal passband gain {summary['gain']:.3f},"
          f" {result['window']} at {result['fraction']:g}, written to {path}")


if __name__ == "__main__":
    main(sys.argv[1:])
