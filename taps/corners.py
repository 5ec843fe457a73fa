"""Block parameters of every corner and temperature for the tap designer, from model bench runs.

    python3 -m taps.corners build/params/tt build/params/slow build/params/fast

Each run folder is the --out folder of `signoff sim signoff/becora.toml model --corner C --at temp=T,...`.
"""

import argparse
import dataclasses
import math
import pathlib
import re
import subprocess
import sys

CORNER_FILE = pathlib.Path(__file__).resolve().parent / "corners.txt"
ROOT = CORNER_FILE.parent.parent
COMMAND = "python3 -m taps.corners"
CORNERS = ("tt", "slow", "fast")
NOMINAL = "tt@27"

# the order of the file, nominal first
ORDER = ("tt@27", "slow@-40", "slow@85", "fast@85", "fast@-40", "tt@-40", "tt@85")

COLUMNS = ("set", "g_unit_s", "c1_unit_f", "c_group_f", "t_pulse_s", "r_series_ohm")
RUNS_PREFIX = "# runs: "
FOLDER = re.compile(r"^(tt|slow|fast)_temp_(-?\d+)(?:\.0+)?$")
DACS = ("a", "b")
UNITS = 63


class CornerError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class ParameterSet:
    name: str
    g_unit: float
    c1_unit: float
    capacitance: float
    width: float
    r_series: float

    def __post_init__(self):
        match = re.fullmatch(r"(tt|slow|fast)@(-?\d+)", self.name)
        if not match:
            raise CornerError(f"parameter set '{self.name}' is not named like tt@27")
        for field in ("g_unit", "capacitance", "width"):
            value = getattr(self, field)
            if not math.isfinite(value) or value <= 0:
                raise CornerError(f"parameter set {self.name}: {field} {value!r} must be positive")
        for field in ("c1_unit", "r_series"):
            value = getattr(self, field)
            if not math.isfinite(value) or value < 0:
                raise CornerError(f"parameter set {self.name}: {field} {value!r} must not be negative")
        if not 0 < self.width < 2.5e-9:
            raise CornerError(f"parameter set {self.name}: pulse width {self.width!r} s is outside one tap")

    @property
    def corner(self):
        return self.name.split("@")[0]

    @property
    def temperature(self):
        return int(self.name.split("@")[1])

    def scaled(self, factor):
        """The same set with its unit conductance times factor."""
        return dataclasses.replace(self, g_unit=self.g_unit * factor)


@dataclasses.dataclass(frozen=True)
class Corners:
    sets: tuple
    runs: str

    @property
    def nominal(self):
        return self.sets[0]


def read_model_params(path):
    """name -> value of one model_params.txt."""
    values = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise CornerError(f"{path}:{number}: cannot read '{line}'") from None
    return values


def parameter_set(name, values):
    """Per-unit figures of one corner, the mean over both dacs and both switch sets."""
    try:
        conductance = sum(values[f"g_{dac}_{sign}{branch}"] for dac in DACS for sign in "sx" for branch in range(6))
        junction = sum(values[f"c1_{dac}{branch}"] for dac in DACS for branch in range(6))
        # both dac lines sit on the integrating set through a window
        capacitance = 0.5 * (values["c_set0"] + values["c_set1"]) + values["c_line_a"] + values["c_line_b"]
        width = 0.5 * (values["t_pulse_a"] + values["t_pulse_b"])
        r_series = values["r_series"]
    except KeyError as missing:
        raise CornerError(f"{name}: parameter {missing} is missing") from None
    return ParameterSet(name, conductance / (4 * UNITS), junction / (2 * UNITS), capacitance, width, r_series)


def find_parameter_files(runs):
    """{set name: model_params.txt} of every corner and temperature under the run folders."""
    found = {}
    for run in runs:
        run = pathlib.Path(run)
        if not run.is_dir():
            raise CornerError(f"run folder {run} does not exist")
        for path in sorted(run.glob("**/model/*/model_params.txt")):
            match = FOLDER.match(path.parent.name)
            if not match:
                continue
            name = f"{match.group(1)}@{int(match.group(2))}"
            if name in found:
                raise CornerError(f"{name} is found twice, in {found[name]} and {path}")
            found[name] = path
    missing = [name for name in ORDER if name not in found]
    if missing:
        raise CornerError(f"no model_params.txt for {', '.join(missing)} under {' '.join(map(str, runs))}")
    return found


def revision():
    def git(*words):
        done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        if done.returncode != 0:
            raise CornerError(f"git {' '.join(words)} failed: {done.stderr.strip()}")
        return done.stdout.strip()

    head = git("rev-parse", "--short", "HEAD")
    return head + (" with local changes" if git("status", "--porcelain", "--untracked-files=no") else "")


def relative(path):
    path = pathlib.Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def write_corners(path, runs, sets, revision_text):
    lines = [
        f"# generated by '{COMMAND} {' '.join(runs)}' from the project root, do not edit",
        f"{RUNS_PREFIX}{' '.join(runs)} at revision {revision_text}",
        "# per unit: g_unit resistive conductance and c1_unit, mean over both dacs and both switch sets",
        "# c_group: mean cap set plus both dac lines, t_pulse: mean of both dacs",
        "# " + " ".join(COLUMNS),
    ]
    for item in sets:
        lines.append(f"{item.name} {item.g_unit:.6e} {item.c1_unit:.6e} {item.capacitance:.6e} "
                     f"{item.width:.6e} {item.r_series:.4f}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def load_corners(path=CORNER_FILE):
    """Parameter sets of a corners file, nominal first."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CornerError(f"corners file {path} does not exist")
    runs, sets = None, []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.startswith(RUNS_PREFIX):
            runs = line[len(RUNS_PREFIX):].strip()
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != len(COLUMNS):
                raise ValueError
            sets.append(ParameterSet(fields[0], *(float(field) for field in fields[1:])))
        except (ValueError, CornerError) as error:
            raise CornerError(f"{path}:{number}: cannot read '{line}' as {' '.join(COLUMNS)}: {error}") from None
    if not runs:
        raise CornerError(f"{path}: no '{RUNS_PREFIX.strip()}' line naming the runs")
    names = [item.name for item in sets]
    if len(set(names)) != len(names):
        raise CornerError(f"{path}: a parameter set is given twice")
    if not sets or sets[0].name != NOMINAL:
        raise CornerError(f"{path}: the first parameter set must be the nominal {NOMINAL}")
    return Corners(tuple(sets), runs)


def main(argv=None):
    options = argparse.ArgumentParser(prog=COMMAND, description="Write the tap designer's corners file.")
    options.add_argument("runs", nargs="+", help="--out folders of model bench runs")
    options.add_argument("--out", default=str(CORNER_FILE), help="corners file written")
    arguments = options.parse_args(argv)
    try:
        files = find_parameter_files(arguments.runs)
        sets = [parameter_set(name, read_model_params(files[name])) for name in ORDER]
        runs = [relative(run) for run in arguments.runs]
        write_corners(arguments.out, runs, sets, revision())
    except (CornerError, OSError) as error:
        options.exit(1, f"{COMMAND}: {error}\n")
    for item in sets:
        print(f"{item.name}: g_unit {item.g_unit:.4e} S, c1_unit {1e15 * item.c1_unit:.3f} fF, "
              f"c_group {1e12 * item.capacitance:.4f} pF, t_pulse {1e9 * item.width:.4f} ns")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
