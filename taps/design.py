"""Tap designer for the Becora sampled RC filter.

Run from the project root to regenerate the committed tables:

    python3 -m taps.design
"""

import argparse
import functools
import math
import os
import pathlib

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
# extracted array, 4.42e-3 (3.41e-3 at slow and 5.36e-3 at fast, inside the spread below)
G_LSB = 4.4e-3

# process and C1 spread that every table must survive
SPREAD_LOW = 0.70
SPREAD_HIGH = 1.42
SPREAD_POINTS = 37

# the early codes diverge as the passband gain nears 1, because every later pulse
# has already drained most of the charge
PASSBAND_GAIN = 0.9

# the search may trade stopband for the named stop tone only while the worst
# stopband stays within this many dB of it
STOPBAND_ALLOWANCE = 12.0

SETTINGS = {
    "lowpass": {"carrier": 0.0, "pass": 2e6, "stop": 100e6, "stopband": [(50e6, 200e6)]},
    "bp60": {"carrier": 60e6, "pass": 60e6, "stop": 100e6, "stopband": [(0.0, 20e6), (100e6, 200e6)]},
    "bp150": {"carrier": 150e6, "pass": 150e6, "stop": 100e6, "stopband": [(0.0, 100e6)]},
}

WINDOWS = {
    "blackman": np.blackman(TAP_COUNT + 2)[1:-1],
    "hann": np.hanning(TAP_COUNT + 2)[1:-1],
    "kaiser6": np.kaiser(TAP_COUNT, 6.0),
    "kaiser7": np.kaiser(TAP_COUNT, 7.0),
    "kaiser8": np.kaiser(TAP_COUNT, 8.0),
    "kaiser9": np.kaiser(TAP_COUNT, 9.0),
}
SCALE_FRACTIONS = (1.0, 0.95, 0.9, 0.85, 0.8, 0.75, 0.7)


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


def stopband_frequencies(setting, step=0.5e6):
    grid = np.arange(0.0, 200e6 + step / 2, step)
    inside = np.zeros(grid.shape, dtype=bool)
    for low, high in SETTINGS[setting]["stopband"]:
        inside |= (grid >= low) & (grid <= high)
    return grid[inside]


@functools.lru_cache(maxsize=None)
def setting_phasors(setting):
    spec = SETTINGS[setting]
    frequencies = np.concatenate(([spec["pass"], spec["stop"]], stopband_frequencies(setting)))
    return np.exp(2j * np.pi * np.outer(tap_times(), frequencies))


def spread(g_lsb=G_LSB):
    return g_lsb * np.linspace(SPREAD_LOW, SPREAD_HIGH, SPREAD_POINTS)


def rejection(codes, setting, g_lsb=G_LSB):
    """Rejection of the stop tone and of the worst stopband point, in dB, per g_lsb."""
    taps = np.atleast_2d(taps_from_codes(codes, g_lsb))
    magnitude = np.abs(taps @ setting_phasors(setting))
    passband, tone, band = magnitude[:, 0], magnitude[:, 1], magnitude[:, 2:].max(axis=1)
    return 20 * np.log10(passband / tone), 20 * np.log10(passband / band)


def worst_case(codes, setting, g_lsb=G_LSB):
    tone, band = rejection(codes, setting, spread(g_lsb))
    return tone.min(), band.min()


def prototype(setting, window):
    spec = SETTINGS[setting]
    times = tap_times()
    shape = WINDOWS[window].copy()
    if spec["carrier"]:
        # carrier centred on the window keeps the taps symmetric about it
        shape *= np.cos(2 * np.pi * spec["carrier"] * (times - times.mean()))
    return shape


def largest_scale(shape, setting, g_lsb=G_LSB):
    """Largest scale whose exact codes stay within range and below the passband gain."""
    passband = SETTINGS[setting]["pass"]

    def fits(scale):
        taps = shape * scale
        with np.errstate(all="ignore"):
            codes = codes_from_taps(taps, g_lsb, rounded=False)
        return (np.all(np.isfinite(codes)) and np.abs(codes).max() <= CODE_LIMIT
                and np.all(codes * np.sign(shape) >= 0)
                and response(taps, passband)[0] <= PASSBAND_GAIN)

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


def merit(codes, setting, g_lsb=G_LSB):
    tone, band = rejection(codes, setting, spread(g_lsb))
    return np.minimum(tone, band + STOPBAND_ALLOWANCE).min()


def search(codes, setting, g_lsb=G_LSB):
    """Step single codes by one until no step improves the worst case."""
    codes = np.array(codes, dtype=int)
    best = merit(codes, setting, g_lsb)
    improved = True
    while improved:
        improved = False
        for k in range(TAP_COUNT):
            for step in (-1, 1):
                trial = codes.copy()
                trial[k] += step
                if abs(trial[k]) > CODE_LIMIT:
                    continue
                value = merit(trial, setting, g_lsb)
                if value > best + 1e-9:
                    codes, best, improved = trial, value, True
    return codes, best


def design(setting, g_lsb=G_LSB):
    """Best table over the candidate windows and scales."""
    best = None
    for window in WINDOWS:
        shape = prototype(setting, window)
        scale = largest_scale(shape, setting, g_lsb)
        for fraction in SCALE_FRACTIONS:
            start = codes_from_taps(shape * scale * fraction, g_lsb)
            codes, value = search(start, setting, g_lsb)
            if best is None or value > best["merit"]:
                best = {"codes": codes, "merit": value, "window": window, "fraction": fraction}
    return best


def write_table(path, setting, result, g_lsb=G_LSB):
    spec = SETTINGS[setting]
    tone, band = worst_case(result["codes"], setting, g_lsb)
    taps = taps_from_codes(result["codes"], g_lsb)
    gain = response(taps, spec["pass"])[0]
    bands = ", ".join(f"{low / 1e6:g} to {high / 1e6:g} MHz" for low, high in spec["stopband"])
    lines = [
        "# generated by taps/design.py (python3 -m taps.design from the project root), do not edit",
        f"# setting {setting}, window {result['window']} at {100 * result['fraction']:g} % of the largest scale,"
        f" passband gain cap {PASSBAND_GAIN:g}",
        f"# g_lsb {g_lsb:g} searched over {SPREAD_LOW:g} to {SPREAD_HIGH:g} of it, source {SOURCE_RESISTANCE:g} ohm,"
        f" unit {UNIT_RESISTANCE:g} ohm, stopband allowance {STOPBAND_ALLOWANCE:g} dB",
        f"# worst case: {spec['pass'] / 1e6:g} MHz against {spec['stop'] / 1e6:g} MHz {tone:.1f} dB,"
        f" stopband ({bands}) {band:.1f} dB, nominal passband gain {gain:.3f}",
        "# tap code",
    ]
    lines += [f"{k} {int(code)}" for k, code in enumerate(result["codes"])]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
    return tone, band


def main():
    parser = argparse.ArgumentParser(description="Generate the Becora tap tables.")
    parser.add_argument("--g-lsb", type=float, default=G_LSB, help="unit conductance per pulse including C1")
    parser.add_argument("--out", default=str(pathlib.Path(__file__).resolve().parent), help="output folder")
    parser.add_argument("settings", nargs="*", default=list(SETTINGS), help="settings to generate")
    arguments = parser.parse_args()

    for setting in arguments.settings:
        result = design(setting, arguments.g_lsb)
        path = pathlib.Path(arguments.out) / f"{setting}.txt"
        tone, band = write_table(path, setting, result, arguments.g_lsb)
        print(f"{setting}: {tone:.1f} dB at the stop tone, {band:.1f} dB stopband, "
              f"{result['window']} at {result['fraction']:g}, written to {path}")


if __name__ == "__main__":
    main()
