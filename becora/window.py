"""Whole-scanner benches: tap writes, two settled windows for each tone at 0 and 90 degrees.

Run by the sign-off command as `python3 -m becora.window BENCH` in the project root, with the
SIGNOFF_* variables of one corner set. Prints its figures as 'name = number'.
"""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from becora import measure
from becora.measure import MeasureError
from taps import tables

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 5e-9
AMPLITUDE = 0.15         # differential peak, full scale (300 mVpp)
WRITE_START = 3          # first write cycle, after rst_n
RESET_CYCLES = 2
EDGE = 100e-12
PORT_OHM = 50

BENCHES = {
    # name: (tap setting, passband tone, stopband tone, extra tones)
    "lowpass": ("lowpass", 2e6, 100e6, {}),
    "bandpass60": ("bp60", 60e6, 100e6, {"image": 140e6}),
    "scan150": ("bp150", 150e6, 100e6, {}),
    "power": ("bp150", 150e6, None, {}),
}


class BenchError(Exception):
    pass


def schedule():
    """Cycle numbers of the run: writes, run rising, the windows and the end of the last read-out."""
    run_cycle = WRITE_START + 32
    window0 = run_cycle + 2          # run is sampled at run_cycle + 1, one lead-in cycle follows
    return {
        "run_cycle": run_cycle,
        "window0": window0,
        # each cap set's reset ends with cycle 14 of windows 1 and 2, before any select reaches it
        "reset_checks": [(window0 + 16 + 15.3) * PERIOD, (window0 + 32 + 15.3) * PERIOD],
        "stop": (window0 + 32 + 16) * PERIOD,
        "power_from": window0 * PERIOD,
    }


def port_waveforms(codes, vddd):
    """PWL sources for rst_n, run and the write port, each through its own 50 ohm source resistance."""
    plan = schedule()
    words = tables.write_words(codes)
    levels = {name: [] for name in ["rst_n", "run", "tap_we"] + [f"tap_addr{i}" for i in range(5)] + [f"tap_data{i}" for i in range(7)]}

    def change(name, cycle, value):
        # inputs move on the falling clock edge, half a cycle away from the sampling edge
        levels[name].append(((cycle + 0.5) * PERIOD, value))

    change("rst_n", 0, 0)
    change("rst_n", RESET_CYCLES, 1)
    change("run", 0, 0)
    change("run", plan["run_cycle"], 1)
    change("tap_we", 0, 0)
    for index, (address, data) in enumerate(words):
        cycle = WRITE_START - 1 + index
        if index == 0:
            change("tap_we", cycle, 1)
        for bit in range(5):
            change(f"tap_addr{bit}", cycle, (address >> bit) & 1)
        for bit in range(7):
            change(f"tap_data{bit}", cycle, (data >> bit) & 1)
    change("tap_we", WRITE_START - 1 + len(words), 0)

    lines = []
    for name, steps in levels.items():
        points, level = ["0", f"{steps[0][1] * vddd:g}"], steps[0][1]
        for moment, value in steps[1:]:
            if value == level:
                continue
            points += [f"{moment:.4e}", f"{level * vddd:g}", f"{moment + EDGE:.4e}", f"{value * vddd:g}"]
            level = value
        lines.append(f"v{name} {name}_src 0 pwl({' '.join(points)})")
        lines.append(f"r{name} {name}_src {name} {PORT_OHM}")
    return "\n".join(lines) + "\n"


def write_run(folder, header, netlist, frequency, phase_deg, codes, vddd, amplitude=AMPLITUDE):
    folder.mkdir(parents=True, exist_ok=True)
    plan = schedule()
    link = folder / "sequencer.vvp"
    if not link.exists():
        link.symlink_to(ROOT / "build" / "rtl" / "sequencer.vvp")
    (folder / "writes.spice").write_text(port_waveforms(codes, vddd))
    deck = f"""* becora window run, tone {frequency:g} Hz at {phase_deg:g} degrees
.include {header}
.include {netlist}
.include {ROOT / 'spice' / 'sequencer_io.spice'}
.include {ROOT / 'spice' / 'becora.spice'}
.param ftone={frequency:g} tphase={phase_deg:g} amp={amplitude:g}
.csparam tstop={plan['stop']:.4e}
.csparam tpower_from={plan['power_from']:.4e}
.include writes.spice
.include {ROOT / 'benches' / 'scanner.sp'}
.end
"""
    (folder / "run.sp").write_text(deck)
    return folder / "run.sp"


def simulate(deck):
    folder = deck.parent
    with open(folder / "ngspice.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    text = (folder / "ngspice.log").read_text(errors="replace")
    if process.returncode != 0:
        raise BenchError(f"ngspice failed in {folder} (exit {process.returncode}); see ngspice.log")
    for fatal in ("Error:", "error:", "Timestep too small", "aborted"):
        if fatal in text:
            raise BenchError(f"ngspice reported '{fatal}' in {folder}; see ngspice.log")
    return text, cpu


def sequencer_power(folder):
    """The co-simulated sequencer draws nothing in ngspice, so its share comes from its synthesized netlist."""
    done = subprocess.run(["bash", str(ROOT / "flow" / "sequencer_power.sh"), str(folder)], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"the sequencer power estimate failed: {done.stdout[-500:]}{done.stderr[-500:]}")
    return measure.printed_figures(done.stdout, ["sequencer_mw"])["sequencer_mw"]


def read_window(folder, vdd):
    """Held samples of both cap sets, the least V_SD of the follower sources and each set's reset residue."""
    rows = measure.read_columns(folder / "window.dat", 8)
    time_s = [row[0] for row in rows]
    valid = [row[3] for row in rows]
    differential = [row[1] - row[2] for row in rows]
    samples = measure.held_samples(time_s, valid, differential, vdd / 2)
    plan = schedule()
    residue = [abs(measure.value_at(time_s, [row[4 + 2 * index] - row[5 + 2 * index] for row in rows], moment))
               for index, moment in enumerate(plan["reset_checks"])]
    if len(samples) != 2:
        raise BenchError(f"{folder}: out_valid marked {len(samples)} held samples, expected 2 (one for each cap set)")
    first_expected = (plan["window0"] + 16 + 6) * PERIOD
    if abs(samples[0][0] - first_expected) > PERIOD / 2 + 1e-9:
        raise BenchError(f"{folder}: first held sample at {samples[0][0]*1e9:.1f} ns, expected near {first_expected*1e9:.1f} ns")
    vsd = vdd - max(max(row[1], row[2]) for row in rows if row[0] > plan["power_from"])
    return [value for _, _, value in samples], vsd, max(residue)


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        raise BenchError(f"usage: python3 -m becora.window {'|'.join(BENCHES)}")
    name = argv[0]
    setting, passband, stopband, extra = BENCHES[name]
    try:
        header, netlist, folder = (Path(os.environ[key]) for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        vdd, vddd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run this bench through the sign-off command") from None
    if not (ROOT / "build" / "rtl" / "sequencer.vvp").is_file():
        raise BenchError("build/rtl/sequencer.vvp is missing; run 'make rtl' first")
    codes = tables.load_codes(setting)

    tones = {"pass": passband}
    if stopband:
        tones["stop"] = stopband
    tones.update(extra)
    runs = {}
    if name == "power":
        runs[("pass", 0)] = write_run(folder / "pass_0", header, netlist, passband, 0, codes, vddd)
    else:
        for label, frequency in tones.items():
            for phase in (0, 90):
                runs[(label, phase)] = write_run(folder / f"{label}_{phase}", header, netlist, frequency, phase, codes, vddd)

    # one ngspice at a time by default, because the sign-off command already runs a bench and
    # corner on every core
    workers = int(os.environ.get("BECORA_JOBS", "1"))
    with ThreadPoolExecutor(workers) as pool:
        results = dict(zip(runs, pool.map(simulate, runs.values())))
    cpu_max = max(cpu for _, cpu in results.values())

    if name == "power":
        text, _ = results[("pass", 0)]
        figures = measure.printed_figures(text, ["idda", "iddd"])
        analog_mw, digital_mw = -figures["idda"] * vdd * 1e3, -figures["iddd"] * vddd * 1e3
        sequencer_mw = sequencer_power(folder / "sequencer")
        print(f"analog_mw = {analog_mw:.3f}")
        print(f"digital_mw = {digital_mw:.3f}")
        print(f"sequencer_mw = {sequencer_mw:.3f}")
        print(f"power_mw = {analog_mw + digital_mw + sequencer_mw:.3f}")
        print(f"tran_cpu_s = {cpu_max:.1f}")
        return

    phasors, least_vsd, residues = {}, [], []
    for label in tones:
        windows = {}
        for phase in (0, 90):
            held, vsd, residue = read_window(runs[(label, phase)].parent, vdd)
            windows[phase] = held
            least_vsd.append(vsd)
            residues.append(residue)
        phasors[label] = [measure.tone_phasor(windows[0][index], windows[90][index]) for index in range(2)]

    per_set = [measure.rejection_db([phasors["pass"][index]], [phasors["stop"][index]]) for index in range(2)]
    print(f"rejection_set0_db = {per_set[0]:.2f}")
    print(f"rejection_set1_db = {per_set[1]:.2f}")
    print(f"rejection_db = {min(per_set):.2f}")
    if "image" in phasors:
        image = measure.rejection_db(phasors["pass"], phasors["image"])
        print(f"image_rejection_db = {image:.2f}")
    gain = abs(phasors["pass"][0]) / AMPLITUDE
    print(f"pass_gain = {gain:.4f}")
    mismatch = measure.set_mismatch(phasors["pass"][0], phasors["pass"][1], passband)
    print(f"set_mismatch_pct = {100 * mismatch:.2f}")
    print(f"buffer_vsd_min_v = {min(least_vsd):.4f}")
    print(f"reset_residue_mv = {1e3 * max(residues):.4f}")
    print(f"tran_cpu_s = {cpu_max:.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, MeasureError, tables.TableError, FileNotFoundError) as error:
        sys.exit(f"window: {error}")
