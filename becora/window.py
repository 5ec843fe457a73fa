"""Whole-scanner benches: a settled window from each cap set for each tone at 0 and 90 degrees,
both phases of a tone in one four-window run.
"""

import contextlib
import fcntl
import functools
import math
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from becora import measure, model
from becora.measure import MeasureError
from taps import tables

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 5e-9
AMPLITUDE = 0.15         # differential peak, full scale (300 mVpp)
WRITE_START = 3          # first write cycle, after rst_n
RESET_CYCLES = 2         # run rises after this many cycles, with rst_n released in the first
EDGE = 100e-12
PORT_OHM = 50
INPUT_CM = 0.55
WINDOW_CYCLES = 16

# The tone's phase steps over one edge that starts this long before the clock edge of the third
# window. By then DAC A's tap 30 has ended at every corner (its pulse ends 3.3 to 3.7 ns after the
# rising clock), so of the pulses only DAC B's tap 31, the last of the second window and a zero or
# one-LSB code in the committed tables, and the end of B's C1 recharge before it see the step.
# DAC A's C1 then has 2.2 to 3 ns, over four times R_unit C1, to recharge before tap 0. Set 1
# still follows the input through the open switches until B's select moves, which left 2.4 uV on
# the lowpass 100 MHz sample at tt.
STEP_LEAD = 1.2e-9

BENCHES = {
    # name: (tap setting, passband tone, stopband tone, extra tones, first run writes through the port)
    "lowpass": ("lowpass", 2e6, 100e6, {"worst": None}, False),
    "bandpass60": ("bp60", 60e6, 100e6, {"image": 140e6}, False),
    "scan150": ("bp150", 150e6, 100e6, {"worst": None}, True),
    "power": ("bp150", 150e6, None, {}, False),
}

CENTRE_PATTERN = re.compile(r"# centre (\d+(?:\.\d+)?) MHz,")
WORST_LINE = "# worst stopband:"
WORST_PATTERN = re.compile(r"# worst stopband: (\d+(?:\.\d+)?) dB at (\d+(?:\.\d+)?) MHz, "
                           r"corner ([a-z][a-z0-9_]*), (-?\d+(?:\.\d+)?) C")

# queue ranks run from 0 (first) to 99
LAST_RANK = 99

# run with no input that a mismatch sample adds
OFFSET = ("offset", 0)

# g_lsb search range of the tap model when it is fitted to a measured pass gain
G_LSB_RANGE = (1e-3, 1.5e-2)


class BenchError(Exception):
    pass


def schedule(writes=True, reset_checks=True, windows=4):
    """Cycle numbers of a run: writes (or a preloaded memory), run rising, the windows and the end.

    A four-window run holds set 0 and set 1 with the tone at 0 degrees, then both again at 90
    degrees. A run stops one and a half cycles after its last set's read-out has become valid, so
    that this held sample is the mean over a whole clock cycle (on the lowpass runs at tt it was
    within 0.2 uV of the mean over all four valid cycles; design note "Whole-scanner transient too
    slow"). Both sets' resets while running end inside a four-window run; a two-window run that
    checks them lasts until set 1's reset has ended.
    """
    if windows not in (2, 4):
        raise BenchError(f"a window run holds 2 or 4 windows, not {windows}")
    run_cycle = WRITE_START + 32 if writes else RESET_CYCLES
    window0 = run_cycle + 2          # run is sampled at run_cycle + 1, one start cycle follows
    stop = window0 + windows * WINDOW_CYCLES + 7.5
    if reset_checks:
        stop = max(stop, window0 + 3 * WINDOW_CYCLES)
    return {
        "writes": writes,
        "run_cycle": run_cycle,
        "window0": window0,
        "windows": windows,
        # each cap set's reset ends with cycle 14 of windows 1 and 2, before any select reaches it
        "reset_checks": [(window0 + 16 + 15.3) * PERIOD, (window0 + 32 + 15.3) * PERIOD] if reset_checks else [],
        "phase_step": (window0 + 2 * WINDOW_CYCLES) * PERIOD - STEP_LEAD if windows == 4 else None,
        "stop": stop * PERIOD,
        # supply currents are averaged over the last two windows' worth of cycles, a whole period
        # of the two cap sets' integration, read-out and reset
        "power_from": (stop - 32) * PERIOD,
    }


def tone_sources(frequency, phase_deg, amplitude, plan):
    """Behavioural signal generator of both input sides, 50 ohm each in the bench.

    After the phase step the generator plays the tone of the first two windows delayed by two
    windows and advanced by 90 degrees, so windows 3 and 4 see exactly what windows 1 and 2 saw,
    turned by 90 degrees, at any frequency. At a multiple of 12.5 MHz that is a plain 90 degree
    step.
    """
    omega = 2 * math.pi * frequency
    before = f"cos({omega:.12e}*time+{math.radians(phase_deg):.12e})"
    wave = before
    if plan["phase_step"] is not None:
        delay = 2 * WINDOW_CYCLES * PERIOD
        after = f"cos({omega:.12e}*(time-{delay:.6e})+{math.radians(phase_deg + 90):.12e})"
        share = f"min(max((time-{plan['phase_step']:.6e})/{EDGE:.3e},0),1)"
        wave = f"(1-{share})*{before}+{share}*{after}"
    return (f"binp srcp 0 v={INPUT_CM:g}+{amplitude / 2:.6e}*({wave})\n"
            f"binn srcn 0 v={INPUT_CM:g}-{amplitude / 2:.6e}*({wave})\n")


def worst_stopband(path):
    """The worst stopband line of a table's header: rejection in dB, frequency in Hz, corner and temperature in C."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"tap table {path} does not exist")
    lines = [line.strip() for line in path.read_text().splitlines() if line.startswith(WORST_LINE)]
    if len(lines) != 1:
        raise BenchError(f"{path}: {len(lines)} lines '{WORST_LINE} ...' in the header, expected exactly one")
    found = WORST_PATTERN.fullmatch(lines[0])
    if not found:
        raise BenchError(f"{path}: cannot read '{lines[0]}', expected "
                         f"'{WORST_LINE} 41.3 dB at 62.5 MHz, corner slow, 85 C'")
    rejection, megahertz, corner, temperature = found.groups()
    frequency = float(megahertz) * 1e6
    if frequency > 200e6:
        raise BenchError(f"{path}: worst stopband frequency {megahertz} MHz lies above 200 MHz")
    return {"rejection_db": float(rejection), "frequency": frequency, "corner": corner, "temp": float(temperature)}


def port_waveforms(codes, vddd, plan):
    """PWL sources for rst_n, run and the write port, each through its own 50 ohm source resistance."""
    words = tables.write_words(codes) if plan["writes"] else []
    levels = {name: [] for name in ["rst_n", "run", "tap_we"] + [f"tap_addr{i}" for i in range(5)] + [f"tap_data{i}" for i in range(7)]}

    def change(name, cycle, value, at=0.5):
        # inputs move half a cycle away from the sampling edge
        levels[name].append(((cycle + at) * PERIOD, value))

    # rst_n also holds the clock divider, which then starts on the first rising input edge after
    # it, so it rises at a falling input edge, a quarter cycle before the edge of cycle 1. While
    # the clock is held low, phase_b stays high and dac b conducts with the code that its latch
    # held at power-up, so run rises two cycles later and the cap sets' resets clear what it left
    change("rst_n", 0, 0)
    change("rst_n", 0, 1, at=0.75)
    change("run", 0, 0)
    change("run", plan["run_cycle"], 1)
    change("tap_we", 0, 0)
    for bit in range(5):
        change(f"tap_addr{bit}", 0, 0)
    for bit in range(7):
        change(f"tap_data{bit}", 0, 0)
    for index, (address, data) in enumerate(words):
        cycle = WRITE_START - 1 + index
        if index == 0:
            change("tap_we", cycle, 1)
        for bit in range(5):
            change(f"tap_addr{bit}", cycle, (address >> bit) & 1)
        for bit in range(7):
            change(f"tap_data{bit}", cycle, (data >> bit) & 1)
    if words:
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


def memory_images(codes):
    """Hex images of memories A and B for the co-simulation wrapper: even taps in A, odd taps in B."""
    words = [data for _, data in tables.write_words(codes)]
    return ("\n".join(f"{word:02x}" for word in words[0::2]) + "\n",
            "\n".join(f"{word:02x}" for word in words[1::2]) + "\n")


def write_run(folder, header, netlist, frequency, phase_deg, codes, vddd, plan, amplitude=AMPLITUDE):
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / "sequencer.vvp"
    if not link.exists():
        link.symlink_to(ROOT / "build" / "rtl" / "sequencer.vvp")
    for image in ("memory_a.hex", "memory_b.hex"):
        (folder / image).unlink(missing_ok=True)
    if not plan["writes"]:
        memory_a, memory_b = memory_images(codes)
        (folder / "memory_a.hex").write_text(memory_a)
        (folder / "memory_b.hex").write_text(memory_b)
    (folder / "writes.spice").write_text(port_waveforms(codes, vddd, plan))
    (folder / "tone.spice").write_text(tone_sources(frequency, phase_deg, amplitude, plan))
    turn = "then 90 degrees" if plan["phase_step"] is not None else "only"
    duty, edge = model.clock_input()
    deck = f"""* becora window run, tone {frequency:g} Hz at {phase_deg:g} degrees {turn}
.include {header}
.include {netlist}
.include {ROOT / 'spice' / 'sequencer_io.spice'}
.include {ROOT / 'spice' / 'becora.spice'}
.param duty={duty:g} tedge={edge:.4g}
.csparam tstop={plan['stop']:.4e}
.csparam tpower_from={plan['power_from']:.4e}
.include writes.spice
.include tone.spice
.include {ROOT / 'benches' / 'scanner.sp'}
.end
"""
    (folder / "run.sp").write_text(deck)
    (folder / "plan.txt").write_text(" ".join(f"{key}={value}" for key, value in plan.items()) + "\n")
    return folder / "run.sp"


def join_queue(queue, rank=LAST_RANK):
    """A ticket in the queue of requests for a slot, named by its rank (lower goes first) and the
    time of the request.

    The ticket is locked before it enters the queue and stays locked while its request waits, so
    a ticket that another process can lock is one whose process has ended.
    """
    if not 0 <= rank <= LAST_RANK:
        raise BenchError(f"slot rank {rank} lies outside 0 to {LAST_RANK}")
    draft = queue / f".draft-{os.getpid()}-{threading.get_ident()}"
    handle = open(draft, "w")
    fcntl.flock(handle, fcntl.LOCK_EX)
    ticket = queue / f"{rank:02d}-{time.time_ns():020d}-{os.getpid()}-{threading.get_ident()}"
    draft.rename(ticket)
    return ticket, handle


def first_in_line(queue, ticket):
    """Whether no live request entered the queue before this ticket; tickets left by ended
    processes are taken out on the way."""
    for path in sorted(queue.glob("[0-9]*")):
        if path == ticket:
            return True
        try:
            with open(path) as other:
                fcntl.flock(other, fcntl.LOCK_SH | fcntl.LOCK_NB)
        except FileNotFoundError:
            continue
        except BlockingIOError:
            return False
        path.unlink(missing_ok=True)
    raise BenchError(f"{ticket} has left the queue of window transients")


def free_slot(folder, count):
    """The index and locked handle of a free slot, or None."""
    for index in range(count):
        handle = open(folder / f"slot{index}", "w")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        return index, handle
    return None


def rank_of(plan):
    """Queue rank of a window run: the longer the run, the sooner it goes, so that no long run
    starts last and holds up the end of CI alone."""
    return max(0, LAST_RANK - round(plan["stop"] / PERIOD))


@contextlib.contextmanager
def ngspice_slot(rank=LAST_RANK):
    """One of the machine's cores for one window transient, shared by every bench that runs at once.

    The sign-off command runs several benches side by side, and each starts all its transients, so
    the transients wait here for a free slot instead of sharing cores and memory beyond the machine.
    The slots go to the longest runs first and, among runs of one length, in the order of request:
    taken at random, a bench that asked first had waited until nearly the end of CI, 50 of the 60
    minutes that a whole-scanner command may take, and in order of request alone, the longest run
    asked last and ran alone at the end (design note "Whole-scanner transient too slow").
    """
    folder = Path(os.environ.get("TMPDIR", "/tmp")) / "becora-ngspice-slots"
    queue = folder / "queue"
    queue.mkdir(parents=True, exist_ok=True)
    count = int(os.environ.get("BECORA_SLOTS", os.cpu_count() or 1))
    ticket, waiting = join_queue(queue, rank)
    taken = None
    try:
        while taken is None:
            if first_in_line(queue, ticket):
                taken = free_slot(folder, count)
            if taken is None:
                time.sleep(0.5)
    finally:
        ticket.unlink(missing_ok=True)
        waiting.close()
    index, handle = taken
    try:
        yield index
    finally:
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()


def run_in_slot(deck, rank=LAST_RANK):
    return model.simulate(deck, slot=functools.partial(ngspice_slot, rank))


def sequencer_power(folder):
    """The co-simulated sequencer draws nothing in ngspice, so its share comes from its synthesized netlist."""
    done = subprocess.run(["bash", str(ROOT / "flow" / "sequencer_power.sh"), str(folder)], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"the sequencer power estimate failed: {done.stdout[-500:]}{done.stderr[-500:]}")
    return measure.printed_figures(done.stdout, ["sequencer_mw"])["sequencer_mw"]


def read_window(folder, vdd, plan):
    """Held samples of every window in order, at the output and on the cap set read, the least V_SD
    of the follower sources and each set's reset residue."""
    rows = measure.read_columns(folder / "window.dat", 8)
    time_s = [row[0] for row in rows]
    valid = [row[3] for row in rows]
    differential = [row[1] - row[2] for row in rows]
    samples = measure.held_samples(time_s, valid, differential, vdd / 2)
    on_sets = [measure.held_samples(time_s, valid, [row[4 + 2 * index] - row[5 + 2 * index] for row in rows], vdd / 2)
               for index in range(2)]
    residue = [abs(measure.value_at(time_s, [row[4 + 2 * index] - row[5 + 2 * index] for row in rows], moment))
               for index, moment in enumerate(plan["reset_checks"])]
    count = plan["windows"]
    if len(samples) != count:
        raise BenchError(f"{folder}: out_valid marked {len(samples)} held samples, expected {count} (one for each window)")
    for window, (start, end, _) in enumerate(samples):
        if end - start < PERIOD:
            raise BenchError(f"{folder}: a held sample at {start*1e9:.1f} ns lasts {(end-start)*1e9:.2f} ns, less than a clock cycle")
        # each window is read out from cycle 6 of the window after it
        expected = (plan["window0"] + WINDOW_CYCLES * (window + 1) + 6) * PERIOD
        if abs(start - expected) > PERIOD / 2 + 1e-9:
            raise BenchError(f"{folder}: held sample {window + 1} at {start*1e9:.1f} ns, expected near {expected*1e9:.1f} ns")
    vsd = vdd - max(max(row[1], row[2]) for row in rows if row[0] > plan["power_from"])
    held_on_sets = [on_sets[window % 2][window][2] for window in range(count)]
    return [value for _, _, value in samples], held_on_sets, vsd, max(residue, default=None)


def g_lsb_from_gain(codes, frequency, gain):
    """g_LSB at which the ideal tap model's passband gain equals a measured one.

    The measured gain also holds the follower's and the read-out's loss, so this is the in-circuit
    unit conductance as the taps see it, not the unit's alone.
    """
    from taps import design

    def model(g_lsb):
        return design.response(design.taps_from_codes(codes, g_lsb), frequency)[0]

    low, high = G_LSB_RANGE
    if not model(low) < gain < model(high):
        raise BenchError(f"pass gain {gain:.4f} lies outside the tap model's {model(low):.4f} to {model(high):.4f}")
    for _ in range(60):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if model(middle) < gain else (low, middle)
    return 0.5 * (low + high)


def environment():
    try:
        header, netlist, folder = (Path(os.environ[key]) for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        vdd, vddd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run this bench through the sign-off command") from None
    if not (ROOT / "build" / "rtl" / "sequencer.vvp").is_file():
        raise BenchError("build/rtl/sequencer.vvp is missing; run 'make rtl' first")
    return header, netlist, folder, vdd, vddd


def table_file(source):
    """A committed setting's table by name, or any table by its path."""
    path = Path(source)
    return path if path.suffix == ".txt" else tables.table_path(str(source))


def tone_runs(folder, header, netlist, codes, vddd, tones, port_writes=False):
    """One four-window run for every tone, keyed (tone, None), the first of the bench through the
    write port where asked. Under mismatch a run with no input is added."""
    runs, plans = {}, {}
    for index, label in enumerate(tones):
        plan = schedule(writes=port_writes and index == 0)
        plans[(label, None)] = plan
        runs[(label, None)] = write_run(folder / label, header, netlist, tones[label], 0, codes, vddd, plan)
    # Under mismatch the followers and the sampler hold an output offset of up to a millivolt,
    # which the 0 and 90 degree samples share and which would enter every phasor, so a mismatch
    # sample adds a run with no input and takes its held values off, window by window. At the
    # nominal corners the circuit is symmetric: its held offset at tt is 1.6 uV (design note
    # "Whole scanner under mismatch").
    if os.environ.get("SIGNOFF_SEED", "").strip():
        plans[OFFSET] = schedule(writes=False, reset_checks=False)
        runs[OFFSET] = write_run(folder / "offset", header, netlist, next(iter(tones.values())), 0, codes, vddd,
                                 plans[OFFSET], amplitude=0.0)
    return runs, plans


def simulate_runs(runs, plans, blocks=None):
    """Every transient, and the model's block decks where blocks = (folder, header, netlist, corner, vddd)."""
    with ThreadPoolExecutor(len(runs) + 1) as pool:
        parameters = None
        if blocks:
            # the block decks are short, and queue like the shortest window runs
            shortest = rank_of(schedule(writes=False, reset_checks=False, windows=2))
            parameters = pool.submit(model.block_parameters, *blocks, runner=functools.partial(run_in_slot, rank=shortest))
        results = dict(zip(runs, pool.map(lambda key: run_in_slot(runs[key], rank_of(plans[key])), runs)))
        parameters = parameters.result() if parameters else None
    return results, parameters


def tone_phasors(runs, plans, vdd):
    """Phasor of every tone on each cap set, at the output and on the set, with the least V_SD and
    the reset residues. A four-window run holds the tone at 0 degrees in windows 1 and 2 and at 90
    in windows 3 and 4."""
    offset, offset_on_sets = None, None
    if OFFSET in runs:
        offset, offset_on_sets, _, _ = read_window(runs[OFFSET].parent, vdd, plans[OFFSET])
        print(f"offset_uv = {1e6 * max(abs(value) for value in offset):.1f}")
    held, on_set, least_vsd, residues = {}, {}, [], []
    for key, run in runs.items():
        if key == OFFSET:
            continue
        samples, samples_on_sets, vsd, residue = read_window(run.parent, vdd, plans[key])
        if offset is not None:
            samples = measure.remove_offset(samples, offset)
            samples_on_sets = measure.remove_offset(samples_on_sets, offset_on_sets)
        held[key], on_set[key] = samples, samples_on_sets
        least_vsd.append(vsd)
        if residue is not None:
            residues.append(residue)

    def pairs(values, label):
        both = values[(label, None)]
        return [(both[index], both[index + 2]) for index in range(2)]

    phasors, on_sets = {}, {}
    for label in dict.fromkeys(label for label, _ in held):
        phasors[label] = [measure.tone_phasor(*pair) for pair in pairs(held, label)]
        on_sets[label] = [measure.tone_phasor(*pair) for pair in pairs(on_set, label)]
    return phasors, on_sets, least_vsd, residues


def power_bench(header, netlist, folder, vdd, vddd, codes, frequency):
    plan = schedule(writes=False, reset_checks=False, windows=2)
    run = write_run(folder / "pass_0", header, netlist, frequency, 0, codes, vddd, plan)
    text, cpu = run_in_slot(run, rank_of(plan))
    figures = measure.printed_figures(text, ["idda", "iddd"])
    analog_mw, digital_mw = -figures["idda"] * vdd * 1e3, -figures["iddd"] * vddd * 1e3
    sequencer_mw = sequencer_power(folder / "sequencer")
    print(f"analog_mw = {analog_mw:.3f}")
    print(f"digital_mw = {digital_mw:.3f}")
    print(f"sequencer_mw = {sequencer_mw:.3f}")
    print(f"power_mw = {analog_mw + digital_mw + sequencer_mw:.3f}")
    print(f"tran_cpu_s = {cpu:.1f}")


def window_bench(name):
    setting, passband, stopband, extra, port_writes = BENCHES[name]
    header, netlist, folder, vdd, vddd = environment()
    codes = tables.load_codes(setting)
    if name == "power":
        power_bench(header, netlist, folder, vdd, vddd, codes, passband)
        return

    tones = {"pass": passband, "stop": stopband}
    tones.update(extra)
    if "worst" in tones:
        worst = worst_stopband(table_file(setting))
        tones["worst"] = worst["frequency"]
        print(f"worst_stopband_mhz = {worst['frequency'] / 1e6:g}")
    # both phases in one run: 0.1 dB from two runs a tone on the lowpass rejection at tt
    runs, plans = tone_runs(folder, header, netlist, codes, vddd, tones, port_writes)

    # the lowpass bench also runs the model from its own block simulations at this corner
    blocks = None
    if name == "lowpass":
        blocks = (folder / "model", header, netlist, os.environ.get("SIGNOFF_CORNER", "unnamed"), vddd)
    results, parameters = simulate_runs(runs, plans, blocks)
    phasors, on_sets, least_vsd, residues = tone_phasors(runs, plans, vdd)

    per_set = [measure.rejection_db([phasors["pass"][index]], [phasors["stop"][index]]) for index in range(2)]
    print(f"rejection_set0_db = {per_set[0]:.2f}")
    print(f"rejection_set1_db = {per_set[1]:.2f}")
    print(f"rejection_db = {min(per_set):.2f}")
    if "image" in phasors:
        image = measure.rejection_db(phasors["pass"], phasors["image"])
        print(f"image_rejection_db = {image:.2f}")
    if "worst" in phasors:
        stopband_rejection = measure.rejection_db(phasors["pass"], phasors["worst"])
        print(f"stopband_rejection_db = {stopband_rejection:.2f}")
    gain = abs(phasors["pass"][0]) / AMPLITUDE
    gain_on_set = abs(on_sets["pass"][0]) / AMPLITUDE
    print(f"pass_gain = {gain:.4f}")
    print(f"readout_gain = {gain / gain_on_set:.4f}")
    if passband < 10e6:
        # the pulse's sinc leaves a 2 MHz tone alone, so only there does the pass gain on the
        # cap set follow from g_lsb alone
        print(f"g_lsb_from_gain = {g_lsb_from_gain(codes, passband, gain_on_set):.4e}")
    mismatch = measure.set_mismatch(phasors["pass"][0], phasors["pass"][1], passband)
    print(f"set_mismatch_pct = {100 * mismatch:.2f}")
    print(f"buffer_vsd_min_v = {min(least_vsd):.4f}")
    print(f"reset_residue_mv = {1e3 * max(residues):.4f}")
    print(f"tran_cpu_s = {max(cpu for _, cpu in results.values()):.1f}")
    if parameters:
        # The model is held to the transistors at the table's worst stopband frequency, the floor
        # of its stopband. The 100 MHz tone lies 15 dB under that floor, where the transistors'
        # residue of 60 to 220 uV moved by up to 150 uV from window to window of one run at slow
        # (design note "Model against transistors at the fast corner"); there the two are printed
        # side by side and not held.
        _, params_path = parameters
        at_stop, at_worst = model.lowpass_rejection(folder / "model", params_path, (stopband, tones["worst"]))
        print(f"model_rejection_db = {at_stop:.2f}")
        print(f"model_difference_db = {abs(at_stop - min(per_set)):.2f}")
        print(f"model_stopband_rejection_db = {at_worst:.2f}")
        print(f"model_agreement_db = {abs(at_worst - stopband_rejection):.2f}")


def pass_tone(path):
    """The pass tone that the model and the window benches use for a table: 2 MHz for the lowpass,
    the centre of its header for a bandpass."""
    centres = [CENTRE_PATTERN.match(line) for line in Path(path).read_text().splitlines() if line.startswith("# centre ")]
    if len(centres) != 1 or not centres[0]:
        raise BenchError(f"{path}: expected one header line '# centre N MHz, ...', found {len(centres)} or an unreadable one")
    centre = float(centres[0][1]) * 1e6
    return model.LOWPASS_PASS if centre == 0 else centre


def worst_bench(source):
    """One table on the whole scanner at its header's worst stopband tone and corner, beside the
    model from block parameters of the same corner."""
    path = table_file(source)
    worst = worst_stopband(path)
    header, netlist, folder, vdd, vddd = environment()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise BenchError("SIGNOFF_TEMP is not set, so the temperature of the run is unknown") from None
    if corner != worst["corner"] or abs(temperature - worst["temp"]) > 0.01:
        raise BenchError(f"{path} names corner {worst['corner']} at {worst['temp']:g} C, and this run is "
                         f"{corner or 'unnamed'} at {temperature:g} C")
    codes = tables.load_codes(path)
    tones = {"pass": pass_tone(path), "worst": worst["frequency"]}
    runs, plans = tone_runs(folder, header, netlist, codes, vddd, tones)
    results, parameters = simulate_runs(runs, plans, (folder / "model", header, netlist, corner, vddd))
    phasors, _, _, _ = tone_phasors(runs, plans, vdd)
    transistors = measure.rejection_db(phasors["pass"], phasors["worst"])

    _, params_path = parameters
    binary = model.compile_model(folder / "model", len(tones))
    held = model.run_setting(folder / "model", binary, params_path, codes, list(tones.values()), "worst_tones")
    predicted = model.worst_rejection_db(model.magnitudes(held), 0, [1])

    print(f"worst_stopband_mhz = {worst['frequency'] / 1e6:g}")
    print(f"header_rejection_db = {worst['rejection_db']:.2f}")
    print(f"stopband_rejection_db = {transistors:.2f}")
    print(f"model_rejection_db = {predicted:.2f}")
    print(f"tran_cpu_s = {max(cpu for _, cpu in results.values()):.1f}")
    (folder / "stopband_row.txt").write_text(
        f"{path.stem} {corner} {temperature:g} {worst['frequency'] / 1e6:g} {transistors:.2f} {predicted:.2f}\n")


def stopband_summary(folder, names):
    """One table of every setting's row from the worst-stopband runs under folder."""
    rows = {}
    for path in sorted(Path(folder).glob("**/stopband_row.txt")):
        fields = path.read_text().split()
        if len(fields) != 6:
            raise BenchError(f"{path}: expected 6 fields, found {len(fields)}")
        if fields[0] in rows:
            raise BenchError(f"{path}: a second row of {fields[0]}")
        rows[fields[0]] = fields
    missing = [name for name in names if name not in rows]
    if missing:
        raise BenchError(f"no worst-stopband row under {folder} for {', '.join(missing)}")
    lines = [f"{'setting':<10} {'corner':<7} {'temp_c':>7} {'frequency_mhz':>14} {'transistors_db':>15} {'model_db':>9}"]
    for name in names:
        setting, corner, temperature, frequency, transistors, predicted = rows[name]
        lines.append(f"{setting:<10} {corner:<7} {temperature:>7} {frequency:>14} {transistors:>15} {predicted:>9}")
    return "\n".join(lines) + "\n"


USAGE = (f"usage: python3 -m becora.window {'|'.join(BENCHES)}\n"
         "       python3 -m becora.window worst SETTING|TABLE\n"
         "       python3 -m becora.window corner SETTING|TABLE\n"
         "       python3 -m becora.window summary FOLDER SETTING ...")


def main(argv):
    if len(argv) == 1 and argv[0] in BENCHES:
        window_bench(argv[0])
    elif len(argv) == 2 and argv[0] == "worst":
        worst_bench(argv[1])
    elif len(argv) == 2 and argv[0] == "corner":
        worst = worst_stopband(table_file(argv[1]))
        print(f"{worst['corner']} {worst['temp']:g}")
    elif len(argv) >= 3 and argv[0] == "summary":
        print(stopband_summary(argv[1], argv[2:]), end="")
    else:
        raise BenchError(USAGE)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, MeasureError, model.ModelError, tables.TableError, FileNotFoundError) as error:
        sys.exit(f"window: {error}")
