"""Real-number model of the scanner with its parameters from block simulations at one corner.

Run by the sign-off command as `python3 -m becora.model` in the project root, with the SIGNOFF_*
variables of one corner set. `python3 -m becora.model --top 800e6 --out FILE` sweeps on to 800 MHz.
"""

import argparse
import contextlib
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from becora import measure
from becora.measure import MeasureError
from taps import bank, design, tables

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 5e-9
TAP_RATE = 2 / PERIOD

# the benches' signal source, 50 ohm per side, in series with every pulse
SOURCE_OHM = 50.0

# 75 mV per side around the input common mode, dac outputs held at the cap sets' level
INPUT_CM = 0.55
INPUT_STEP = 0.075

# the c1 figures are imaginary admittances at this frequency, where omega R_unit C1 is 0.06
C1_FREQUENCY = 20e6

# read-out step on cap set 0, differential
READ_STEP = 0.1

SWEEP_STEP = 0.5e6
SWEEP_TOP = 200e6
LOWPASS_PASS = 2e6
LOWPASS_STOP = 100e6

DACS = ("a", "b")
BRANCHES = range(6)
SIGNS = ("s", "x")

PARAMETERS = (
    [f"t_pulse_{dac}" for dac in DACS] + [f"t_delay_{dac}" for dac in DACS]
    + [f"g_{dac}_{sign}{branch}" for dac in DACS for sign in SIGNS for branch in BRANCHES]
    + [f"c1_{dac}{branch}" for dac in DACS for branch in BRANCHES]
    + ["c_set0", "c_set1"] + [f"c_line_{dac}" for dac in DACS] + ["r_series", "readout_gain"]
)


class ModelError(Exception):
    pass


def gate_ports(dac):
    return [f"{dac}_{kind}{branch}{suffix}" for branch in BRANCHES for kind in SIGNS for suffix in ("", "_b")]


def deck_head(title, header, netlist):
    return [f"* model parameters: {title}", f".include {header}", f".include {netlist}", "",
            "* supplies and levels", "vdda vdda 0 {vdd}", "vddd vddd 0 {vddd}", "vlow zero 0 0",
            "vhigh one 0 {vddd}", ""]


def branch_deck(header, netlist, vddd):
    """Extracted rdac_pair with static gates: branch conductance, C1 and output line."""
    gates = gate_ports("a") + gate_ports("b")
    lines = deck_head("rdac_pair branches, c1 and output lines", header, netlist) + [
        "* static gates, every switch open",
    ]
    for port in gates:
        level = "{vddd}" if port.endswith("_b") else "0"
        lines.append(f"vg_{port} g_{port} 0 {level}")
    lines += [
        "",
        "* input 75 mV a side around the common mode, outputs held at it",
        f"vinp inp 0 dc {INPUT_CM + INPUT_STEP} ac 0",
        f"vinn inn 0 dc {INPUT_CM - INPUT_STEP} ac 0",
        f"vap dap 0 dc {INPUT_CM} ac 0",
        f"van dan 0 dc {INPUT_CM} ac 0",
        f"vbp dbp 0 dc {INPUT_CM} ac 0",
        f"vbn dbn 0 dc {INPUT_CM} ac 0",
        "xstatic inp inn dap dan dbp dbn " + " ".join(f"g_{port}" for port in gates) + " vdda 0 rdac_pair",
        "",
        ".options klu",
        ".control",
        "set num_threads=1",
    ]

    # branch conductance, one branch and one switch set on at a time
    for dac in DACS:
        for sign in SIGNS:
            for branch in BRANCHES:
                on, on_b = f"vg_{dac}_{sign}{branch}", f"vg_{dac}_{sign}{branch}_b"
                p, n = ("vap", "van") if dac == "a" else ("vbp", "vbn")
                lines += [
                    f"alter {on} dc = $&const.vddd_level",
                    f"alter {on_b} dc = 0",
                    "op",
                    f"let current = i({p}) - i({n})",
                    f'echo "dc_{dac}_{sign}{branch} = $&current"',
                    f"alter {on} dc = 0",
                    f"alter {on_b} dc = $&const.vddd_level",
                    "destroy all",
                ]

    # imaginary input admittance of side p with every switch open, then with each branch's
    # straight switches closed, which takes that branch's c1 off the input
    lines += [f"alter @vinp[acmag] = 1", f"ac lin 1 {C1_FREQUENCY:g} {C1_FREQUENCY:g}",
              "let admittance = -imag(i(vinp))", 'echo "y_open = $&admittance"', "destroy all"]
    for dac in DACS:
        for branch in BRANCHES:
            on, on_b = f"vg_{dac}_s{branch}", f"vg_{dac}_s{branch}_b"
            lines += [
                f"alter {on} dc = $&const.vddd_level",
                f"alter {on_b} dc = 0",
                f"ac lin 1 {C1_FREQUENCY:g} {C1_FREQUENCY:g}",
                "let admittance = -imag(i(vinp))",
                f'echo "y_{dac}{branch} = $&admittance"',
                f"alter {on} dc = 0",
                f"alter {on_b} dc = $&const.vddd_level",
                "destroy all",
            ]
    lines.append("alter @vinp[acmag] = 0")

    # output line of each dac, side p, every switch open
    for dac, source in (("a", "vap"), ("b", "vbp")):
        lines += [
            f"alter @{source}[acmag] = 1",
            f"ac lin 1 {C1_FREQUENCY:g} {C1_FREQUENCY:g}",
            f"let admittance = -imag(i({source}))",
            f'echo "y_line_{dac} = $&admittance"',
            f"alter @{source}[acmag] = 0",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines).replace("$&const.vddd_level", f"{vddd:g}") + "\n"


def clock_input():
    """Duty cycle and 10-90 % edge time of the clock input, from the run's parameters."""
    duty = float(os.environ.get("SIGNOFF_DUTY", "0.5"))
    edge = os.environ.get("SIGNOFF_TEDGE", "100p").strip().lower()
    match = re.fullmatch(r"(\d+(?:\.\d+)?)(p|n)?", edge)
    if not match:
        raise ModelError(f"clock edge '{edge}' is not a time such as 200p")
    edge_s = float(match.group(1)) * {"p": 1e-12, "n": 1e-9, None: 1.0}[match.group(2)]
    if not 0.4 <= duty <= 0.6 or not 10e-12 <= edge_s <= 500e-12:
        raise ModelError(f"clock input at {duty} duty and {edge_s:.3g} s edges lies outside the bench's range")
    return duty, edge_s


def pulse_deck(header, netlist, vddd):
    """Clock path and switch drivers on the extracted rdac_pair: pulse width and delay of each dac."""
    gates = gate_ports("a") + gate_ports("b")
    duty, edge = clock_input()
    ramp = edge / 0.8
    lines = deck_head("switch pulses of both dacs", header, netlist) + [
        "* clock path and drivers, code 63 on both dacs, cap set 0, 400 MHz clock input",
        f"vclkp clkp_src 0 pulse(0.8 1.0 {0.5e-9 - ramp / 2:.4e} {ramp:.4e} {ramp:.4e} {duty * 2.5e-9 - ramp:.4e} 2.5n)",
        f"vclkn clkn_src 0 pulse(1.0 0.8 {0.5e-9 - ramp / 2:.4e} {ramp:.4e} {ramp:.4e} {duty * 2.5e-9 - ramp:.4e} 2.5n)",
        "rclkp clkp_src clkp 50",
        "rclkn clkn_src clkn 50",
        f"vrst_n rst_n_src 0 pwl(0 0 0.15n 0 0.2n {vddd:g})",
        "rrst_n rst_n_src rst_n 50",
        "ibias vdda ibias 20u",
        "xclock clkp clkn ibias nbias clk2x clk2x_b vdda vddd 0 cml_buffer",
        "xdivider clk2x clk2x_b rst_n clk clk_b clk_dig vddd 0 clock_divider",
        "xsequencer_clock clk_dig 0 0 vddd vddd clk_seq sky130_fd_sc_hd__buf_1",
        "xgap clk clk_b phase_a phase_b vddd 0 nonoverlap",
    ]
    for dac, phase, other in (("a", "phase_a", "phase_b"), ("b", "phase_b", "phase_a")):
        codes = " ".join(["one"] * 6 + ["zero", "zero"])
        lines.append(f"xdriver_{dac} {phase} {other} {codes} " + " ".join(f"p_{port}" for port in gate_ports(dac))
                     + f" {dac}_lsel {dac}_lsel_b {dac}_lrst vddd 0 rz_driver")
        # select switch gate load, 2 x 48 um lvt per line
        for line in (f"{dac}_lsel", f"{dac}_lsel_b"):
            for index in range(2):
                lines.append(f"xload_{line}_{index} 0 {line} 0 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 "
                             "ad=13.92 as=13.92 pd=96.58 ps=96.58")
        # line reset gate load, 2 x 20 um lvt
        for index in range(2):
            lines.append(f"xload_{dac}_lrst_{index} 0 {dac}_lrst 0 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 "
                         "ad=5.8 as=5.8 pd=40.58 ps=40.58")
    lines += [
        f"vinp2 inp2 0 {INPUT_CM + INPUT_STEP}",
        f"vinn2 inn2 0 {INPUT_CM - INPUT_STEP}",
        f"vap2 dap2 0 {INPUT_CM}",
        f"van2 dan2 0 {INPUT_CM}",
        f"vbp2 dbp2 0 {INPUT_CM}",
        f"vbn2 dbn2 0 {INPUT_CM}",
        "xpulsed inp2 inn2 dap2 dan2 dbp2 dbn2 " + " ".join(f"p_{port}" for port in gates) + " vdda 0 rdac_pair",
        "",
        ".options klu gminsteps=0",
        ".control",
        "set num_threads=1",
    ]

    # charge of one pulse of each dac, and the gate and clock edges of the same cycle
    lines += [
        "save i(vap2) i(van2) i(vbp2) i(vbn2) v(clkp) v(clkn) v(p_a_s5) v(p_b_s5)",
        "tran 10p 18.5n",
        "let difference_a = i(vap2) - i(van2)",
        "let difference_b = i(vbp2) - i(vbn2)",
        "let half = $&const.vddd_level / 2",
        "meas tran charge_a integ difference_a from=10.5n to=15.5n",
        "meas tran charge_b integ difference_b from=13n to=18n",
        "let clock = v(clkp) - v(clkn)",
        "meas tran clock_rise when clock=0 rise=1 td=10.3n",
        "meas tran a_rise when v(p_a_s5)=$&half rise=1 td=10.5n",
        "meas tran a_fall when v(p_a_s5)=$&half fall=1 td=10.5n",
        "meas tran b_rise when v(p_b_s5)=$&half rise=1 td=12.5n",
        "meas tran b_fall when v(p_b_s5)=$&half fall=1 td=12.5n",
        ".endc",
        ".end",
    ]
    return "\n".join(lines).replace("$&const.vddd_level", f"{vddd:g}") + "\n"


def read_deck(header, netlist):
    """pingpong, sampler and output buffer: select switch, cap sets and read-out gain."""
    return f"""* model parameters: select switch, cap sets and read-out gain
.include {header}
.include {netlist}

* supplies and references
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
vlow zero 0 0
vhigh one 0 {{vddd}}
vref vcm_src 0 {INPUT_CM}
rvcm vcm_src vcm 10

* select switch of cap set 0, 100 ua through each side
vcm cm 0 {INPUT_CM}
xsel selp seln idlep idlen zero one zero one zero zero zero one set0p set0n set1p set1n cm one 0 pingpong
vset0p set0p cm 0
vset0n set0n cm 0
iselp 0 selp 100u
iseln 0 seln 100u
vidlep idlep cm 0
vidlen idlen cm 0

* nbias from a 20 ua diode
ibias vdda nbias 20u
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cap set 0 from dac a and set 1 from dac b, then set 0 alone and read out
vdap dap 0 dc {INPUT_CM + READ_STEP / 2} ac 0
vdan dan 0 dc {INPUT_CM - READ_STEP / 2}
vdbp dbp 0 dc {INPUT_CM} ac 0
vdbn dbn 0 dc {INPUT_CM}
vload load_int 0 pwl(0 {{vddd}} 2n {{vddd}} 2.05n 0)
vrd0 rd0_int 0 pwl(0 0 2.5n 0 2.55n {{vddd}})
xbload load_int 0 0 vddd vddd a_sel_b sky130_fd_sc_hd__buf_2
xbload_b load_int 0 0 vddd vddd b_sel sky130_fd_sc_hd__buf_2
xbrd0 rd0_int 0 0 vddd vddd rd0 sky130_fd_sc_hd__buf_2
xbrd0_b rd0_int 0 0 vddd vddd rd0_b sky130_fd_sc_hd__inv_2
xcaps dap dan dbp dbn zero a_sel_b b_sel zero zero zero zero zero c0p c0n c1p c1n vcm vddd 0 pingpong
xread c0p c0n c1p c1n rd0 rd0_b zero one gp gn vcm vddd 0 sampler
xbuffer gp gn outp outn nbias vdda 0 output_buffer
cadcp outp 0 1p
cadcn outn 0 1p

* wire loads as in the top level
cw_rd0 rd0 0 15f
cw_rd0_b rd0_b 0 15f
cw_c0p c0p 0 8f
cw_c0n c0n 0 8f
cw_c1p c1p 0 8f
cw_c1n c1n 0 8f
cw_gp gp 0 8f
cw_gn gn 0 8f

.control
set num_threads=1
op
let resistance = (v(selp) - {INPUT_CM}) / 100u
echo "r_select = $&resistance"
destroy all
alter @vdap[acmag] = 1
ac lin 1 {C1_FREQUENCY:g} {C1_FREQUENCY:g}
let admittance = -imag(i(vdap))
echo "y_set0 = $&admittance"
destroy all
alter @vdap[acmag] = 0
alter @vdbp[acmag] = 1
ac lin 1 {C1_FREQUENCY:g} {C1_FREQUENCY:g}
let admittance = -imag(i(vdbp))
echo "y_set1 = $&admittance"
destroy all
save v(outp) v(outn) v(c0p) v(c0n)
tran 10p 21n
let output = v(outp) - v(outn)
let set0 = v(c0p) - v(c0n)
meas tran held avg output from=19n to=21n
meas tran loaded avg set0 from=1.5n to=2n
.endc
.end
"""


def dac_figures_from(text):
    """Parameters of the two dacs from the printed figures of the dac deck."""
    names = ([f"dc_{dac}_{sign}{branch}" for dac in DACS for sign in SIGNS for branch in BRANCHES]
             + ["y_open"] + [f"y_{dac}{branch}" for dac in DACS for branch in BRANCHES]
             + [f"y_line_{dac}" for dac in DACS]
             + ["charge_a", "charge_b", "clock_rise", "a_rise", "a_fall", "b_rise", "b_fall"])
    figures = measure.printed_figures(text, names)
    omega = 2 * math.pi * C1_FREQUENCY
    swing = 2 * INPUT_STEP
    params = {}
    for dac in DACS:
        for branch in BRANCHES:
            straight = figures[f"dc_{dac}_s{branch}"] / swing
            crossed = -figures[f"dc_{dac}_x{branch}"] / swing
            if straight <= 0 or crossed <= 0:
                raise ModelError(f"branch {branch} of dac {dac} conducts {straight:.3e} S straight and "
                                 f"{crossed:.3e} S crossed; both must be positive")
            params[f"g_{dac}_s{branch}"] = straight
            params[f"g_{dac}_x{branch}"] = crossed
            c1 = (figures["y_open"] - figures[f"y_{dac}{branch}"]) / omega
            if c1 <= 0:
                raise ModelError(f"branch {branch} of dac {dac}: closing its switches raised the input's "
                                 "capacitance, so its c1 cannot be read")
            params[f"c1_{dac}{branch}"] = c1
        params[f"c_line_{dac}"] = figures[f"y_line_{dac}"] / omega

    # both dacs are timed from the input clock's rising edge, the model's clock being exactly
    # square like the bench's source, so a duty-cycle error in the clock path shows as a skew
    for dac, offset in (("a", 0.0), ("b", PERIOD / 2)):
        conductance = sum(params[f"g_{dac}_s{branch}"] for branch in BRANCHES)
        junction = sum(params[f"c1_{dac}{branch}"] for branch in BRANCHES)
        width = (figures[f"charge_{dac}"] / swing - junction) / conductance
        gate_width = figures[f"{dac}_fall"] - figures[f"{dac}_rise"]
        if not 0 < width < PERIOD / 2 or not 0 < gate_width < PERIOD / 2:
            raise ModelError(f"dac {dac}: pulse of {width * 1e9:.3f} ns from its charge and "
                             f"{gate_width * 1e9:.3f} ns at the gate, outside one half period")
        centre = 0.5 * (figures[f"{dac}_rise"] + figures[f"{dac}_fall"])
        params[f"t_pulse_{dac}"] = width
        params[f"t_delay_{dac}"] = centre - width / 2 - figures["clock_rise"] - offset
    return params


def read_figures_from(text):
    figures = measure.printed_figures(text, ["r_select", "y_set0", "y_set1", "held", "loaded"])
    omega = 2 * math.pi * C1_FREQUENCY
    if figures["loaded"] <= 0.5 * READ_STEP:
        raise ModelError(f"cap set 0 took {figures['loaded']:.4f} V of a {READ_STEP} V step")
    return {
        "c_set0": figures["y_set0"] / omega,
        "c_set1": figures["y_set1"] / omega,
        "r_series": SOURCE_OHM + figures["r_select"],
        "readout_gain": figures["held"] / figures["loaded"],
    }


def write_parameters(path, params, corner):
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise ModelError(f"parameters missing: {', '.join(missing)}")
    lines = [f"# block parameters at {corner}, SI units"] + [f"{name} {params[name]:.9e}" for name in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n")


def simulate(deck, slot=contextlib.nullcontext):
    """ngspice in batch on one deck in its own folder, inside slot: its log and the CPU seconds it took."""
    folder = deck.parent
    with slot(), open(folder / "ngspice.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    text = (folder / "ngspice.log").read_text(errors="replace")
    if code != 0:
        raise ModelError(f"ngspice failed in {folder} (exit {code}); see ngspice.log")
    for fatal in ("Error:", "error:", "Timestep too small", "aborted"):
        if fatal in text:
            raise ModelError(f"ngspice reported '{fatal}' in {folder}; see ngspice.log")
    return text, usage.ru_utime + usage.ru_stime


def block_parameters(folder, header, netlist, corner, vddd, runner=simulate):
    """Simulate the blocks at one corner and write model_params.txt in folder."""
    decks = {}
    for name, text in (("branches", branch_deck(header, netlist, vddd)), ("pulses", pulse_deck(header, netlist, vddd)),
                       ("read", read_deck(header, netlist))):
        run = folder / f"params_{name}"
        run.mkdir(parents=True, exist_ok=True)
        (run / "run.sp").write_text(text)
        decks[name] = run / "run.sp"
    with ThreadPoolExecutor(len(decks)) as pool:
        logs = {name: text for name, (text, _) in zip(decks, pool.map(runner, decks.values()))}
    params = dac_figures_from(logs["branches"] + logs["pulses"])
    params.update(read_figures_from(logs["read"]))
    path = folder / "model_params.txt"
    write_parameters(path, params, corner)
    return params, path


# the model in icarus

def compile_model(folder, tones):
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / f"scanner_tb_{tones}.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "verif"), "-P", f"scanner_tb.TONES={tones}", "-s", "scanner_tb",
                           "-o", str(binary), str(ROOT / "model" / "scanner_tb.sv"),
                           str(ROOT / "model" / "scanner_model.sv"), str(ROOT / "rtl" / "sequencer.sv")],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"the model did not compile: {done.stderr[-800:]}")
    return binary


def read_held(path, tones):
    """Held samples of both cap sets, as {set: [(frequency, cos, sin)]} in tone order."""
    held = {0: [], 1: []}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        try:
            if len(fields) != 5:
                raise ValueError
            cap_set, tone = int(fields[0]), int(fields[1])
            frequency, cosine, sine = (float(field) for field in fields[2:])
        except ValueError:
            raise ModelError(f"{path}:{number}: cannot read '{line}'") from None
        if cap_set not in held or tone != len(held[cap_set]):
            raise ModelError(f"{path}:{number}: set {cap_set} tone {tone} out of order")
        held[cap_set].append((frequency, cosine, sine))
    for cap_set, rows in held.items():
        if len(rows) != len(tones):
            raise ModelError(f"{path}: set {cap_set} holds {len(rows)} tones, expected {len(tones)}")
    return held


def run_setting(folder, binary, params_path, codes, tones, name):
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    (run / "words.hex").write_text("".join(f"{data:02x}\n" for _, data in tables.write_words(codes)))
    (run / "tones.txt").write_text("".join(f"{frequency:.6e}\n" for frequency in tones))
    done = subprocess.run(["vvp", "-n", str(binary), f"+model_params={params_path}", "+model_tones=tones.txt",
                           "+model_words=words.hex", "+model_out=held.txt"], cwd=run, capture_output=True, text=True)
    (run / "vvp.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr or not (run / "held.txt").is_file():
        raise ModelError(f"the model failed for {name}: {(done.stdout + done.stderr)[-800:]}")
    return read_held(run / "held.txt", tones)


def magnitudes(held):
    """|H| of every tone for each cap set."""
    return {cap_set: [math.hypot(cosine, sine) for _, cosine, sine in rows] for cap_set, rows in held.items()}


def worst_rejection_db(responses, pass_index, stop_indices):
    """Pass tone against the largest stop tone, worst of the cap sets' responses {set: [|H|]}."""
    if not stop_indices:
        raise ModelError("no stop tone given")
    worst = None
    for values in responses.values():
        stop = max(values[index] for index in stop_indices)
        rejection = measure.rejection_db([values[pass_index]], [stop])
        worst = rejection if worst is None else min(worst, rejection)
    return worst


def sweep_tones(top=SWEEP_TOP, step=SWEEP_STEP):
    count = int(round(top / step))
    return [index * step for index in range(count + 1)]


def stopband_indices(tones, centre, guard, top=SWEEP_TOP):
    """Tones up to top that lie at least guard from the centre and from its mirror at -centre."""
    return [index for index, frequency in enumerate(tones)
            if frequency <= top + 1.0 and abs(frequency - centre) >= guard and frequency + centre >= guard]


def setting_names():
    return bank.tables()


def setting_band(name):
    """Centre and guard band of a committed table, from its generator command. The whole stopband
    runs to 200 MHz even where a kept table's search stopped short of it."""
    try:
        setting = design.setting_from_command(bank.recorded_command(tables.table_path(name)))
    except design.DesignError as error:
        raise ModelError(f"table {name}: {error}") from None
    return setting.centre, setting.guard


def setting_plan(name, top):
    """Tones of one setting: its pass tone, its LO third harmonic for a bandpass, then the sweep."""
    centre, guard = setting_band(name)
    pass_tone = LOWPASS_PASS if centre == 0 else centre
    extra = [pass_tone] + ([3 * centre] if centre else [])
    tones = extra + sweep_tones(top)
    stop = [index + len(extra) for index in stopband_indices(sweep_tones(top), centre, guard)]
    return tones, centre, guard, stop


def h3_alias(centre, rate=TAP_RATE):
    """Frequency onto which the tap rate folds an input at three times the centre."""
    folded = (3 * centre) % rate
    return min(folded, rate - folded)


def h3_folds(centre, guard, rate=TAP_RATE):
    """Whether the third LO harmonic folds inside the guard band of the centre or of its mirror,
    where the taps promise no rejection and only the pulse's own response can attenuate it."""
    alias = h3_alias(centre, rate)
    return abs(alias - centre) < guard or alias + centre < guard


def sweep(folder, params_path, names, top=SWEEP_TOP, workers=4):
    """Every setting swept: per setting its pass gain, worst stopband and h3 image, and the responses."""
    plans = {name: setting_plan(name, top) for name in names}
    binaries = {}
    for tones, *_ in plans.values():
        if len(tones) not in binaries:
            binaries[len(tones)] = compile_model(folder, len(tones))

    def one(name):
        tones = plans[name][0]
        return run_setting(folder, binaries[len(tones)], params_path, tables.load_codes(name), tones, name)

    with ThreadPoolExecutor(workers) as pool:
        helds = dict(zip(names, pool.map(one, names)))

    results = {}
    for name in names:
        tones, centre, guard, stop = plans[name]
        values = magnitudes(helds[name])
        result = {
            "centre": centre,
            "guard": guard,
            "pass_gain": min(values[0][0], values[1][0]),
            "stopband_db": worst_rejection_db(values, 0, stop),
            "tones": tones,
            "magnitudes": values,
        }
        if centre:
            result["h3_dbc"] = -worst_rejection_db(values, 0, [1])
            result["h3_folds"] = h3_folds(centre, guard)
        results[name] = result
    return results


def h3_figures(results):
    """Largest third-harmonic figure over the settings where it is an image, and over those
    where it folds inside the guard band."""
    image = [result["h3_dbc"] for result in results.values() if "h3_dbc" in result and not result["h3_folds"]]
    folded = [result["h3_dbc"] for result in results.values() if "h3_dbc" in result and result["h3_folds"]]
    if not image or not folded:
        raise ModelError("the bank needs settings of both kinds for the third-harmonic figures")
    return max(image), max(folded)


def lowpass_rejection(folder, params_path, stops=(LOWPASS_STOP,)):
    """The lowpass setting from the model: 2 MHz against each stop tone, worse cap set, a list of one figure a tone."""
    tones = [LOWPASS_PASS, *stops]
    binary = compile_model(folder, len(tones))
    held = run_setting(folder, binary, params_path, tables.load_codes("lowpass"), tones, "lowpass_tones")
    return [worst_rejection_db(magnitudes(held), 0, [index]) for index in range(1, len(tones))]


def write_sweep(path, results):
    """One row per setting and tone: setting, frequency, |H| of set 0 and set 1 over the pass gain."""
    lines = ["# setting frequency_hz set0 set1, each |H| over the setting's pass gain"]
    for name, result in results.items():
        reference = result["magnitudes"]
        for index, frequency in enumerate(result["tones"]):
            lines.append(f"{name} {frequency:.6e} {reference[0][index] / reference[0][0]:.6e} "
                         f"{reference[1][index] / reference[1][0]:.6e}")
    Path(path).write_text("\n".join(lines) + "\n")


def environment():
    try:
        header, netlist, folder = (Path(os.environ[key]) for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        vddd = float(os.environ["SIGNOFF_VDDD"])
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    except KeyError as missing:
        raise ModelError(f"{missing} is not set; run this bench through the sign-off command") from None
    return header, netlist, folder, vddd, corner


def print_parameters(params):
    print(f"r_unit_a_ohm = {1 / params['g_a_s0']:.1f}")
    print(f"c1_unit_ff = {1e15 * sum(params[f'c1_a{branch}'] for branch in BRANCHES) / 63:.3f}")
    for dac in DACS:
        print(f"t_pulse_{dac}_ns = {1e9 * params[f't_pulse_{dac}']:.4f}")
        print(f"t_delay_{dac}_ns = {1e9 * params[f't_delay_{dac}']:.4f}")
        print(f"c_line_{dac}_ff = {1e15 * params[f'c_line_{dac}']:.2f}")
    print(f"c_set0_pf = {1e12 * params['c_set0']:.4f}")
    print(f"r_series_ohm = {params['r_series']:.2f}")
    print(f"readout_gain = {params['readout_gain']:.4f}")
    g_lsb = params["t_pulse_a"] * params["g_a_s0"] / (params["c_set0"] + params["c_line_a"])
    c1_share = params["c1_a0"] / (params["c_set0"] + params["c_line_a"])
    print(f"g_lsb = {g_lsb + c1_share:.4e}")


def main(argv):
    parser = argparse.ArgumentParser(description="Scanner model with block parameters at one corner.")
    parser.add_argument("--top", type=float, default=SWEEP_TOP, help="top of the sweep, Hz")
    parser.add_argument("--out", default="sweep.txt", help="file in the run folder for every setting's response")
    arguments = parser.parse_args(argv)

    header, netlist, folder, vddd, corner = environment()
    params, params_path = block_parameters(folder, header, netlist, corner, vddd)
    print_parameters(params)

    names = setting_names()
    results = sweep(folder, params_path, names, arguments.top)
    for name, result in results.items():
        print(f"{name}_pass_gain = {result['pass_gain']:.4f}")
        print(f"{name}_stopband_db = {result['stopband_db']:.2f}")
        if "h3_dbc" in result:
            print(f"{name}_h3_dbc = {result['h3_dbc']:.2f}")
            print(f"{name}_h3_folds = {int(result['h3_folds'])}")
    print(f"settings = {len(results)}")
    print(f"stopband_db = {min(result['stopband_db'] for result in results.values()):.2f}")
    image, folded = h3_figures(results)
    print(f"h3_image_dbc = {image:.2f}")
    print(f"h3_folded_dbc = {folded:.2f}")
    print(f"lowpass_rejection_db = {lowpass_rejection(folder, params_path)[0]:.2f}")
    if arguments.top > SWEEP_TOP:
        # above the sweep the pulse's sinc and the aliases of the 400 MS/s tap rate remain
        for name, result in results.items():
            above = [index for index, frequency in enumerate(result["tones"]) if index > 1 and frequency > SWEEP_TOP]
            print(f"{name}_above_{SWEEP_TOP / 1e6:.0f}mhz_db = {-worst_rejection_db(result['magnitudes'], 0, above):.2f}")
    write_sweep(folder / Path(arguments.out).name, results)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ModelError, MeasureError, tables.TableError, FileNotFoundError) as error:
        sys.exit(f"model: {error}")
