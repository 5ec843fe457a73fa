"""Whole-scanner benches: two settled windows, one from each cap set, for each tone at 0 and 90 degrees.

Run by the sign-off command as `python3 -m becora.window BENCH` in the project root, with the
SIGNOFF_* variables of one corner set. Prints its figures as 'name = number'.
"""

import contextlib
import fcntl
import functools
import os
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
RESET_CYCLES = 2
EDGE = 100e-12
PORT_OHM = 50

BENCHES = {
    # name: (tap setting, passband tone, stopband tone, extra tones, first run writes through the port)
    "lowpass": ("lowpass", 2e6, 100e6, {}, False),
    "bandpass60": ("bp60", 60e6, 100e6, {"image": 140e6}, False),
    "scan150": ("bp150", 150e6, 100e6, {}, True),
    "power": ("bp150", 150e6, None, {}, False),
}

# queue ranks run from 0 (first) to 99
LAST_RANK = 99

# run with no input that a mismatch sample adds
OFFSET = ("offset", 0)

# g_lsb search range of the tap model when it is fitted to a measured pass gain
G_LSB_RANGE = (1e-3, 1.5e-2)


class BenchError(Exception):
    pass


def schedule(writes=True, reset_checks=True):
    """Cycle numbers of a run: writes (or a preloaded memory), run rising, the windows and the end.

    A run that checks both cap sets' resets while running lasts until set 1's reset has ended; the
    others stop one and a half cycles after set 1's read-out has become valid, so that its held
    sample is the mean over a whole clock cycle (on the lowpass runs at tt it was within 0.2 uV of
    the mean over all four valid cycles; design note "Whole-scanner transient too slow").
    """
    run_cycle = WRITE_START + 32 if writes else RESET_CYCLES
    window0 = run_cycle + 2          # run is sampled at run_cycle + 1, one start cycle follows
    stop = window0 + 32 + (16 if reset_checks else 7.5)
    return {
        "writes": writes,
        "run_cycle": run_cycle,
        "window0": window0,
        # each cap set's reset ends with cycle 14 of windows 1 and 2, before any select reaches it
        "reset_checks": [(window0 + 16 + 15.3) * PERIOD, (window0 + 32 + 15.3) * PERIOD] if reset_checks else [],
        "stop": stop * PERIOD,
        # supply currents are averaged over the last two windows' worth of cycles, a whole period
        # of the two cap sets' integration, read-out and reset
        "power_from": (stop - 32) * PERIOD,
    }


def port_waveforms(codes, vddd, plan):
    """PWL sources for rst_n, run and the write port, each through its own 50 ohm source resistance."""
    words = tables.write_words(codes) if plan["writes"] else []
    levels = {name: [] for name in ["rst_n", "run", "tap_we"] + [f"tap_addr{i}" for i in range(5)] + [f"tap_data{i}" for i in range(7)]}

    def change(name, cycle, value):
        # inputs move on the falling clock edge, half a cycle away from the sampling edge
        levels[name].append(((cycle + 0.5) * PERIOD, value))

    change("rst_n", 0, 0)
    change("rst_n", RESET_CYCLES, 1)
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
    """Held samples of both cap sets at the output and on the sets themselves, the least V_SD of the
    follower sources and each set's reset residue."""
    rows = measure.read_columns(folder / "window.dat", 8)
    time_s = [row[0] for row in rows]
    valid = [row[3] for row in rows]
    differential = [row[1] - row[2] for row in rows]
    samples = measure.held_samples(time_s, valid, differential, vdd / 2)
    on_sets = [measure.held_samples(time_s, valid, [row[4 + 2 * index] - row[5 + 2 * index] for row in rows], vdd / 2)
               for index in range(2)]
    residue = [abs(measure.value_at(time_s, [row[4 + 2 * index] - row[5 + 2 * index] for row in rows], moment))
               for index, moment in enumerate(plan["reset_checks"])]
    if len(samples) != 2:
        raise BenchError(f"{folder}: out_valid marked {len(samples)} held samples, expected 2 (one for each cap set)")
    for start, end, _ in samples:
        if end - start < PERIOD:
            raise BenchError(f"{folder}: a held sample at {start*1e9:.1f} ns lasts {(end-start)*1e9:.2f} ns, less than a clock cycle")
    first_expected = (plan["window0"] + 16 + 6) * PERIOD
    if abs(samples[0][0] - first_expected) > PERIOD / 2 + 1e-9:
        raise BenchError(f"{folder}: first held sample at {samples[0][0]*1e9:.1f} ns, expected near {first_expected*1e9:.1f} ns")
    vsd = vdd - max(max(row[1], row[2]) for row in rows if row[0] > plan["power_from"])
    held_on_sets = [on_sets[index][index][2] for index in range(2)]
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


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        raise BenchError(f"usage: python3 -m becora.window {'|'.join(BENCHES)}")
    name = argv[0]
    setting, passband, stopband, extra, port_writes = BENCHES[name]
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

    # the first run writes the table through the port where the bench asks for it and checks
    # both resets while running; the others start with the memories loaded
    runs, plans = {}, {}
    labels = [("pass", 0)] if name == "power" else [(label, phase) for label in tones for phase in (0, 90)]
    for index, (label, phase) in enumerate(labels):
        plan = schedule(writes=port_writes and index == 0, reset_checks=index == 0 and name != "power")
        plans[(label, phase)] = plan
        runs[(label, phase)] = write_run(folder / f"{label}_{phase}", header, netlist, tones[label], phase, codes, vddd, plan)
    # Under mismatch the followers and the sampler hold an output offset of up to a millivolt,
    # which the 0 and 90 degree samples share and which would enter every phasor, so a mismatch
    # sample adds a run with no input and takes its held values off. At the nominal corners the
    # circuit is symmetric: its held offset at tt is 1.6 uV (design note "Whole scanner under
    # mismatch").
    sample = os.environ.get("SIGNOFF_SEED", "").strip()
    if sample and name != "power":
        plans[OFFSET] = schedule(writes=False, reset_checks=False)
        runs[OFFSET] = write_run(folder / "offset", header, netlist, passband, 0, codes, vddd, plans[OFFSET], amplitude=0.0)

    # the lowpass bench also runs the model from its own block simulations at this corner
    with ThreadPoolExecutor(len(runs) + 1) as pool:
        blocks = None
        if name == "lowpass":
            corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
            # the block decks are short, and queue like the shortest window runs
            shortest = rank_of(schedule(writes=False, reset_checks=False))
            blocks = pool.submit(model.block_parameters, folder / "model", header, netlist, corner, vddd,
                                 runner=functools.partial(run_in_slot, rank=shortest))
        results = dict(zip(runs, pool.map(lambda key: run_in_slot(runs[key], rank_of(plans[key])), runs)))
        parameters = blocks.result() if blocks else None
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

    offset, offset_on_sets = [0.0, 0.0], [0.0, 0.0]
    if OFFSET in runs:
        offset, offset_on_sets, _, _ = read_window(runs[OFFSET].parent, vdd, plans[OFFSET])
        print(f"offset_uv = {1e6 * max(abs(value) for value in offset):.1f}")

    phasors, on_sets, least_vsd, residues = {}, {}, [], []
    for label in tones:
        windows, sets = {}, {}
        for phase in (0, 90):
            held, held_on_sets, vsd, residue = read_window(runs[(label, phase)].parent, vdd, plans[(label, phase)])
            held, held_on_sets = measure.remove_offset(held, offset), measure.remove_offset(held_on_sets, offset_on_sets)
            windows[phase], sets[phase] = held, held_on_sets
            least_vsd.append(vsd)
            if residue is not None:
                residues.append(residue)
        phasors[label] = [measure.tone_phasor(windows[0][index], windows[90][index]) for index in range(2)]
        on_sets[label] = [measure.tone_phasor(sets[0][index], sets[90][index]) for index in range(2)]

    per_set = [measure.rejection_db([phasors["pass"][index]], [phasors["stop"][index]]) for index in range(2)]
    print(f"rejection_set0_db = {per_set[0]:.2f}")
    print(f"rejection_set1_db = {per_set[1]:.2f}")
    print(f"rejection_db = {min(per_set):.2f}")
    if "image" in phasors:
        image = measure.rejection_db(phasors["pass"], phasors["image"])
        print(f"image_rejection_db = {image:.2f}")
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
    print(f"tran_cpu_s = {cpu_max:.1f}")
    if parameters:
        _, params_path = parameters
        predicted = model.lowpass_rejection(folder / "model", params_path)
        print(f"model_rejection_db = {predicted:.2f}")
        print(f"model_agreement_db = {abs(predicted - min(per_set)):.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, MeasureError, model.ModelError, tables.TableError, FileNotFoundError) as error:
        sys.exit(f"window: {error}")
