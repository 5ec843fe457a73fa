"""The model under the conductance mismatch of the rdac_dnl samples.

Run by `make model-mismatch` through the sign-off command, with the SIGNOFF_* variables of the
typical corner set. Each sample's conductance of every code, over the same code's conductance in
the run without mismatch, scales the model's own conductance of that code.
"""

import argparse
import re
import sys
from pathlib import Path

from becora import measure, model
from becora.measure import MeasureError
from taps import tables

SETTINGS = {
    # setting: (pass tone, stop tone)
    "lowpass": (2e6, 100e6),
    "bp60": (60e6, 100e6),
}


def read_conductances(path):
    """Conductance of every code of both dacs from one rdac_dnl.dat, as ([gA], [gB])."""
    rows = measure.read_columns(path, 3)
    if [round(row[0]) for row in rows] != list(range(64)):
        raise MeasureError(f"{path}: codes are not 0 to 63 in order")
    return [row[1] for row in rows], [row[2] for row in rows]


def code_scales(sample, nominal):
    """Factors of codes 1 to 63 of both dacs: a sample's conductance over the nominal one."""
    scales = {}
    for dac, sampled, reference in zip(model.DACS, sample, nominal):
        for code in range(1, 64):
            if not reference[code] > 0:
                raise MeasureError(f"dac {dac} code {code} conducts {reference[code]:g} S without mismatch")
            scales[f"scale_{dac}{code}"] = sampled[code] / reference[code]
    return scales


def sample_tables(folder):
    """The rdac_dnl.dat of every mismatch sample under folder, in sample order."""
    paths = list(Path(folder).rglob("rdac_dnl.dat"))
    if not paths:
        raise MeasureError(f"no rdac_dnl.dat under {folder}")

    def number(path):
        found = re.search(r"sample_(\d+)$", path.parent.name)
        if not found:
            raise MeasureError(f"{path.parent} is not a sample's run folder")
        return int(found.group(1))

    return sorted(paths, key=number)


def spread(values):
    return min(values), max(values)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("nominal", help="rdac_dnl.dat of the run without mismatch")
    parser.add_argument("samples", help="folder holding the rdac_dnl.dat of each mismatch sample")
    arguments = parser.parse_args(argv)

    header, netlist, folder, vddd, corner = model.environment()
    params, _ = model.block_parameters(folder, header, netlist, corner, vddd)
    nominal = read_conductances(arguments.nominal)
    paths = sample_tables(arguments.samples)

    figures = {name: [] for name in SETTINGS}
    stopbands = {name: [] for name in SETTINGS}
    for index, path in enumerate(paths):
        run = folder / f"sample{index}"
        run.mkdir(parents=True, exist_ok=True)
        sampled = dict(params)
        sampled.update(code_scales(read_conductances(path), nominal))
        params_path = run / "model_params.txt"
        model.write_parameters(params_path, sampled, corner)
        with params_path.open("a") as handle:
            for name, value in sampled.items():
                if name.startswith("scale_"):
                    handle.write(f"{name} {value:.9e}\n")
        results = model.sweep(run, params_path, list(SETTINGS))
        for name, (_, stop_tone) in SETTINGS.items():
            stop_index = results[name]["tones"].index(stop_tone, 1)
            figures[name].append(model.worst_rejection_db(results[name]["magnitudes"], 0, [stop_index]))
            stopbands[name].append(results[name]["stopband_db"])
        print(f"# sample {index}: {path}")

    print(f"samples = {len(paths)}")
    for name in SETTINGS:
        low, high = spread(figures[name])
        print(f"{name}_rejection_min_db = {low:.2f}")
        print(f"{name}_rejection_max_db = {high:.2f}")
        low, high = spread(stopbands[name])
        print(f"{name}_stopband_min_db = {low:.2f}")
        print(f"{name}_stopband_max_db = {high:.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (model.ModelError, MeasureError, tables.TableError, FileNotFoundError) as error:
        sys.exit(f"model_mismatch: {error}")
