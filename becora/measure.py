"""Figures computed from simulation output: tone rejection, conductance DNL and the noise estimate."""

import bisect
import cmath
import math
import re
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23
WINDOW_S = 80e-9


class MeasureError(Exception):
    pass


# tone response from the 0 and 90 degree windows

def tone_phasor(y0, y90):
    """Complex window response to cos(2 pi f t + phi), from the outputs at phi = 0 and phi = 90 degrees.

    y(phi) = Re(Z exp(j phi)), so y(0) = Re Z and y(90) = -Im Z.
    """
    for value in (y0, y90):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"window output {value!r} is not a finite number")
    return complex(y0, -y90)


def rejection_db(passband, stopband):
    """Worst rejection over the cap sets, in dB.

    passband and stopband are lists with one phasor per cap set, in the same order.
    """
    if not passband or len(passband) != len(stopband):
        raise MeasureError("passband and stopband need one phasor for each cap set")
    worst = None
    for wanted, unwanted in zip(passband, stopband):
        if abs(unwanted) == 0:
            raise MeasureError("stopband response is exactly zero, which no circuit gives")
        if abs(wanted) == 0:
            raise MeasureError("passband response is exactly zero")
        value = 20 * math.log10(abs(wanted) / abs(unwanted))
        worst = value if worst is None else min(worst, value)
    return worst


def set_mismatch(first, second, frequency, window_s=WINDOW_S):
    """Relative difference between two consecutive windows' phasors of one tone.

    The second window starts window_s later, so the tone arrives advanced by 2 pi f window_s.
    """
    if abs(first) == 0:
        raise MeasureError("first window's phasor is zero")
    advance = cmath.exp(1j * 2 * math.pi * frequency * window_s)
    return abs(second / advance - first) / abs(first)


def remove_offset(held, offset):
    """Held samples of each cap set less that set's held output with no input.

    A tone's phasor takes its 0 and 90 degree samples as Re Z and -Im Z, so an offset common to
    both would enter it as offset * (1 - j).
    """
    if len(held) != len(offset):
        raise MeasureError(f"{len(held)} held samples against {len(offset)} offsets; need one for each cap set")
    for value in list(held) + list(offset):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"held value {value!r} is not a finite number")
    return [value - zero for value, zero in zip(held, offset)]


# held samples from a waveform

def held_samples(time, valid, differential, threshold, guard_s=0.2e-9):
    """Mean differential output over each interval where valid is above threshold.

    Returns a list of (start, end, mean). guard_s is left out at both ends of each interval.
    """
    if not (len(time) == len(valid) == len(differential)) or len(time) < 2:
        raise MeasureError("waveform columns are empty or of unequal length")
    for earlier, later in zip(time, time[1:]):
        if later <= earlier:
            raise MeasureError("time does not increase")
    intervals, start = [], None
    for index, level in enumerate(valid):
        high = level > threshold
        if high and start is None:
            start = index
        if not high and start is not None:
            intervals.append((start, index - 1))
            start = None
    if start is not None:
        intervals.append((start, len(time) - 1))

    samples = []
    for first, last in intervals:
        begin, end = time[first] + guard_s, time[last] - guard_s
        if end <= begin:
            continue
        points = [(t, v) for t, v in zip(time, differential) if begin <= t <= end]
        if len(points) < 2:
            continue
        area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
        samples.append((time[first], time[last], area / (points[-1][0] - points[0][0])))
    return samples


def value_at(time, values, moment):
    """Linear interpolation of a waveform at one moment inside it."""
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment:.4e} s lies outside the waveform ({time[0]:.4e} to {time[-1]:.4e} s)")
    high = min(bisect.bisect_left(time, moment), len(time) - 1)
    low = max(high - 1, 0)
    if time[high] == time[low]:
        return values[high]
    share = (moment - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def read_columns(path, count):
    """Rows of floats from a whitespace table, each with exactly count columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != count:
            raise MeasureError(f"{path}:{number}: expected {count} columns, found {len(fields)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: not finite: {line.strip()}")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path} holds no data")
    return rows


# conductance DNL

def dnl_endpoint(conductance):
    """DNL in LSB of each step of a 64-code DAC, against the line through codes 0 and 63."""
    if len(conductance) != 64:
        raise MeasureError(f"expected 64 codes, found {len(conductance)}")
    lsb = (conductance[63] - conductance[0]) / 63
    if not lsb > 0:
        raise MeasureError("full-code conductance is not above the zero-code one")
    return [(high - low) / lsb - 1 for low, high in zip(conductance, conductance[1:])]


def dnl_table(path):
    """Worst |DNL| of each DAC from a file of 64 rows 'code gA gB', as (worst, worst_a, worst_b)."""
    rows = read_columns(path, 3)
    codes = [round(row[0]) for row in rows]
    if codes != list(range(64)):
        raise MeasureError(f"{path}: codes are not 0 to 63 in order")
    worst_a = max(abs(step) for step in dnl_endpoint([row[1] for row in rows]))
    worst_b = max(abs(step) for step in dnl_endpoint([row[2] for row in rows]))
    return max(worst_a, worst_b), worst_a, worst_b


# noise estimate

def ktc_uv(capacitance, temp_c, differential=True):
    """rms kT/C noise in uV of a node left by a switch; differential counts two equal sides."""
    if capacitance <= 0:
        raise MeasureError("capacitance must be positive")
    per_side = math.sqrt(BOLTZMANN * (temp_c + 273.15) / capacitance)
    return 1e6 * per_side * (math.sqrt(2) if differential else 1)


def noise_total_uv(buffer_uv, set_capacitance, temp_c, follower_gain):
    """Differential output noise estimate: the read-out path's .noise plus kT/C of the cap set through the follower."""
    if buffer_uv < 0 or not 0 < follower_gain <= 1.0:
        raise MeasureError(f"buffer noise {buffer_uv} uV or follower gain {follower_gain} is out of range")
    held = follower_gain * ktc_uv(set_capacitance, temp_c)
    return math.sqrt(buffer_uv**2 + held**2), held


def printed_figures(text, names):
    """Values of lines 'name = number' in a simulator log; every name must be there exactly once or with equal values."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
        if not values:
            raise MeasureError(f"{name} was not printed")
        try:
            numbers = {float(value) for value in values}
        except ValueError:
            raise MeasureError(f"{name} is not a number: {values[0]}") from None
        if len(numbers) != 1:
            raise MeasureError(f"{name} was printed with different values")
        found[name] = numbers.pop()
    return found


def main(argv):
    import os

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if argv[:1] == ["dnl"]:
        worst, worst_a, worst_b = dnl_table(folder / "rdac_dnl.dat")
        print(f"dnl_a_lsb = {worst_a:.4f}")
        print(f"dnl_b_lsb = {worst_b:.4f}")
        print(f"dnl_lsb = {worst:.4f}")
    elif argv[:1] == ["noise"]:
        log = folder / "run.log"
        if not log.is_file():
            raise MeasureError(f"{log} is missing")
        if "SIGNOFF_TEMP" not in os.environ:
            raise MeasureError("SIGNOFF_TEMP is not set, so the temperature of the run is unknown")
        figures = printed_figures(log.read_text(), ["buffer_noise_uv", "follower_gain", "set_capacitance_pf"])
        total, held = noise_total_uv(figures["buffer_noise_uv"], figures["set_capacitance_pf"] * 1e-12,
                                     float(os.environ["SIGNOFF_TEMP"]), figures["follower_gain"])
        print(f"ktc_set_uv = {held:.2f}")
        print(f"noise_uv = {total:.2f}")
    else:
        raise MeasureError("usage: python3 -m becora.measure dnl|noise")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        sys.exit(f"measure: {error}")
