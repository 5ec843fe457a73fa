import math
import pathlib
import re
import shutil

import numpy as np
import pytest

from taps import bank, corners, design
from taps.tables import TABLE_FOLDER, TableError, encode, load_codes, table_path, write_words

G_LSB = 7e-3
CASES = pathlib.Path(__file__).resolve().parent / "cases"
TEST_CORNERS = CASES / "tap_corners.txt"
STOPBAND_FLOOR = 40.0
# the table of the bank that regenerates soonest
FAST_TABLE = "lowpass"
WORST_LINE = re.compile(r"^# worst stopband: (\d+\.\d) dB at (\d+(?:\.\d+)?) MHz, corner (tt|slow|fast), (-?\d+) C$")


def codes_with(entries):
    codes = np.zeros(design.TAP_COUNT, dtype=int)
    for tap, code in entries.items():
        codes[tap] = code
    return codes


# single tap
def test_single_tap_is_one_unit_pulse():
    expected = 63 * G_LSB / (1 + 63 * 90 / 100e3)
    taps = design.taps_from_codes(codes_with({5: 63}), G_LSB)
    assert taps[5] == pytest.approx(expected, rel=1e-12)
    assert np.count_nonzero(taps) == 1
    assert list(design.codes_from_taps(taps, G_LSB)) == list(codes_with({5: 63}))


# two taps worked by hand
def test_two_taps_decay_by_the_later_pulse():
    g_last = 10 * 0.007 / 1.009
    g_before = 20 * 0.007 / 1.018
    taps = design.taps_from_codes(codes_with({30: 20, 31: -10}), G_LSB)
    assert taps[31] == pytest.approx(-g_last, rel=1e-12)
    assert taps[30] == pytest.approx(g_before * (1 - g_last), rel=1e-12)
    assert taps[30] == pytest.approx(0.127984, abs=1e-6)
    assert list(design.codes_from_taps(taps, G_LSB)) == list(codes_with({30: 20, 31: -10}))


def test_exact_solution_reproduces_target():
    target = 0.02 * design.prototype(design.Setting(name="bp60", centre=60e6), "kaiser6")
    codes = design.codes_from_taps(target, G_LSB, rounded=False)
    assert design.taps_from_codes(codes, G_LSB) == pytest.approx(target, rel=1e-9)


# write-port encoding
def test_negative_code_sets_the_sign_bit():
    assert encode(-5) == 0b1000101
    assert encode(5) == 0b0000101
    assert encode(-63) == 0x7F
    assert encode(0) == 0


def test_write_words_follow_tap_order():
    codes = [(-1) ** k * (k + 1) for k in range(design.TAP_COUNT)]
    words = write_words(codes)
    assert [address for address, _ in words] == list(range(design.TAP_COUNT))
    assert words[0] == (0, 1)
    assert words[1] == (1, 0x40 | 2)


# loader failures
def write_table(path, codes):
    lines = ["# test table"] + [f"{k} {code}" for k, code in enumerate(codes)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_loader_rejects_code_beyond_range(tmp_path):
    codes = [0] * design.TAP_COUNT
    codes[7] = -64
    with pytest.raises(TableError, match="beyond"):
        load_codes(write_table(tmp_path / "wide.txt", codes))


def test_loader_rejects_wrong_word_count(tmp_path):
    with pytest.raises(TableError, match="31 taps found"):
        load_codes(write_table(tmp_path / "short.txt", [1] * 31))


def test_loader_reports_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError, match="does not exist"):
        load_codes(tmp_path / "absent.txt")


# stopband edges
def test_stopband_leaves_out_the_guard_band_around_70_mhz():
    frequencies = design.stopband_frequencies(70e6, 50e6)
    assert not np.any((frequencies > 20e6) & (frequencies < 120e6))
    assert {0.0, 20e6, 120e6, 200e6} <= set(frequencies)
    assert np.count_nonzero(frequencies <= 20e6) == 41
    assert np.count_nonzero(frequencies >= 120e6) == 161
    assert design.stopband_edges(70e6, 50e6) == [(0.0, 20e6), (120e6, 200e6)]


def test_lowpass_stopband_starts_at_the_guard_band():
    frequencies = design.stopband_frequencies(0.0, 50e6)
    assert frequencies.min() == 50e6
    assert frequencies.max() == 200e6
    assert design.stopband_edges(0.0, 50e6) == [(50e6, 200e6)]


def test_low_centre_stopband_clears_the_mirror():
    frequencies = design.stopband_frequencies(20e6, 50e6)
    assert frequencies.min() == 70e6
    assert design.stopband_frequencies(20e6, 30e6).min() == 50e6


def test_stopband_edges_off_the_grid_are_kept():
    frequencies = design.stopband_frequencies(72.3e6, 40e6)
    assert 32.3e6 in frequencies and 112.3e6 in frequencies
    assert not np.any((frequencies > 32.3e6) & (frequencies < 112.3e6))
    for piece in (frequencies[frequencies <= 32.3e6], frequencies[frequencies >= 112.3e6]):
        assert np.all(np.diff(piece) <= 0.5e6)


def test_stopband_edge_at_zero_is_a_point():
    assert design.stopband_edges(50e6, 50e6) == [(0.0, 0.0), (100e6, 200e6)]
    frequencies = design.stopband_frequencies(50e6, 50e6)
    assert frequencies[0] == 0.0 and frequencies[1] == 100e6


def test_stopband_top_cuts_the_band():
    assert design.stopband_edges(150e6, 50e6) == [(0.0, 100e6), (200e6, 200e6)]
    assert design.stopband_edges(150e6, 50e6, 100e6) == [(0.0, 100e6)]
    assert design.stopband_frequencies(150e6, 50e6, 100e6).max() == 100e6


# pulse transfer and merit
def parameter_set(name="tt@27", g_unit=1e-5, c1_unit=4.5e-15, capacitance=5.3e-12, width=2e-9, r_series=75.0):
    return corners.ParameterSet(name, g_unit, c1_unit, capacitance, width, r_series)


def closed_form(item, code, frequency):
    """Kept factor and tone drive of one pulse, written out for one code and frequency."""
    magnitude = abs(code)
    junction = magnitude * item.c1_unit
    total = item.capacitance + junction
    g = magnitude * item.g_unit
    a = item.width * g / ((1 + g * item.r_series) * total)
    rate = a / item.width
    omega = 2 * math.pi * frequency
    drive = math.exp(-a) * junction / total + rate * (complex(math.cos(omega * item.width), math.sin(omega * item.width))
                                                      - math.exp(-a)) / complex(rate, omega)
    return math.exp(-a) * item.capacitance / total, math.copysign(1, code) * drive


def test_one_pulse_settles_exponentially():
    # a = 0.3 at code 63 without c1 or series resistance, where the first-order pulse moves 0.30
    item = parameter_set(g_unit=0.3 * 5.3e-12 / (63 * 2e-9), c1_unit=0.0, r_series=0.0)
    kept, drive = design.pulse_transfer(item, [0.0])
    assert drive[63, 0].real == pytest.approx(1 - math.exp(-0.3), rel=1e-12)
    assert kept[63] == pytest.approx(math.exp(-0.3), rel=1e-12)
    assert drive[0, 0] == 0 and kept[0] == 1


def test_one_pulse_response_against_the_closed_form():
    item = parameter_set()
    setting = design.Setting(name="single", centre=0.0)
    merit = design.Merit(setting, [item], margin=(1.0,))
    responses = merit.evaluator.responses(codes_with({31: -40}))
    assert responses[0] == pytest.approx(design.sweep_response(codes_with({31: -40}), item, merit.evaluator.frequencies))
    for index, frequency in enumerate(merit.evaluator.frequencies):
        _, drive = closed_form(item, -40, frequency)
        phasor = complex(math.cos(2 * math.pi * frequency * 31 * 2.5e-9), math.sin(2 * math.pi * frequency * 31 * 2.5e-9))
        assert abs(responses[0, index] - drive * phasor) <= 1e-12
    assert responses[0, 0].real < 0


def test_two_pulses_against_the_closed_form():
    item = parameter_set()
    setting = design.Setting(name="pair", centre=0.0)
    merit = design.Merit(setting, [item], margin=(1.0,))
    codes = codes_with({30: 50, 31: 20})

    def magnitude(frequency):
        kept, _ = closed_form(item, 20, frequency)
        _, first = closed_form(item, 50, frequency)
        _, second = closed_form(item, 20, frequency)
        times = np.array([30, 31]) * 2.5e-9
        phasors = np.exp(2j * np.pi * frequency * times)
        return abs(first * phasors[0] * kept + second * phasors[1])

    expected = 20 * math.log10(magnitude(2e6) / max(magnitude(frequency) for frequency in merit.stopband))
    assert merit.rejection(merit.evaluator.responses(codes))[0] == pytest.approx(expected, abs=1e-9)
    # the later pulse scales the earlier one by its kept factor, not by 1 - its drive
    assert merit.evaluator.responses(codes)[0, 0] != pytest.approx(
        closed_form(item, 50, 2e6)[1] * (1 - closed_form(item, 20, 2e6)[1]) + closed_form(item, 20, 2e6)[1], rel=1e-3)


def test_changed_responses_match_a_full_evaluation():
    setting = design.Setting(name="bp70", centre=70e6)
    merit = design.Merit(setting, [parameter_set(), parameter_set("slow@85", g_unit=0.85e-5, width=1.8e-9)])
    codes = np.array(load_codes("bp130"))
    state = merit.evaluator.state(codes)
    changed = merit.evaluator.changed(state, np.array([31, 7]), np.array([-63, 0]), np.array([0, 3]), np.array([5, -1]))
    for move, (first, first_code, last, last_code) in enumerate([(0, 5, 31, -63), (3, -1, 7, 0)]):
        trial = codes.copy()
        trial[first], trial[last] = first_code, last_code
        assert np.abs(changed[move] - merit.evaluator.responses(trial)).max() < 1e-14
    single = merit.evaluator.changed(state, np.array([12]), np.array([codes[12] + 1]))
    trial = codes.copy()
    trial[12] += 1
    assert np.abs(single[0] - merit.evaluator.responses(trial)).max() < 1e-14


def worst_rejection(merit, codes):
    return merit.rejection(merit.evaluator.responses(codes)).min()


def test_merit_takes_the_worst_set_in_either_order():
    setting = design.Setting(name="bp130", centre=130e6)
    codes = load_codes("bp130")
    nominal, slow = parameter_set(), parameter_set("slow@85", g_unit=0.5e-5, c1_unit=7e-15, width=1.5e-9)
    alone = [worst_rejection(design.Merit(setting, [item], margin=(1.0,)), codes) for item in (nominal, slow)]
    assert abs(alone[0] - alone[1]) > 0.5
    for order in ([nominal, slow], [slow, nominal]):
        assert worst_rejection(design.Merit(setting, order, margin=(1.0,)), codes) == pytest.approx(min(alone), abs=1e-12)
    # and over the margin of the unit conductance
    margins = [worst_rejection(design.Merit(setting, [nominal.scaled(factor)], margin=(1.0,)), codes)
               for factor in (0.97, 1.0, 1.03)]
    assert max(margins) - min(margins) > 0.01
    for margin in ((1.0, 0.97, 1.03), (1.0, 1.03, 0.97)):
        merit = design.Merit(setting, [nominal], margin=margin)
        assert merit.pass_gain(codes) >= design.PASS_GAIN_FLOOR
        assert merit(codes) == pytest.approx(min(margins), abs=1e-12)


def test_merit_charges_a_passband_gain_under_the_floor():
    setting = design.Setting(name="lowpass", centre=0.0)
    merit = design.Merit(setting, [parameter_set()], margin=(1.0,))
    codes = codes_with({31: 2})
    gain = merit.pass_gain(codes)
    assert gain < design.PASS_GAIN_FLOOR
    responses = merit.evaluator.responses(codes)
    assert merit(codes) == pytest.approx(merit.rejection(responses).min() - 1000 * (design.PASS_GAIN_FLOOR - gain))


# corners file
def test_corner_parameters_known_answer():
    values = corners.read_model_params(CASES / "sequencer_model_params.txt")
    item = corners.parameter_set("tt@27", values)
    # dac a 1.0 and 1.1, dac b 0.9 and 1.2 times 1e-5 per unit; c1 5 and 4 fF per unit
    assert item.g_unit == pytest.approx(1.05e-5)
    assert item.c1_unit == pytest.approx(4.5e-15)
    assert item.capacitance == pytest.approx(4.5e-12)
    assert item.width == pytest.approx(2.1e-9)
    assert item.r_series == pytest.approx(90.0)
    assert (item.corner, item.temperature) == ("tt", 27)


def test_corners_file_reads_back(tmp_path):
    item = parameter_set()
    path = tmp_path / "corners.txt"
    corners.write_corners(path, ["build/a", "build/b"], [item, parameter_set("slow@-40", g_unit=0.9e-5)], "abc1234")
    found = corners.load_corners(path)
    assert found.runs == "build/a build/b at revision abc1234"
    assert [entry.name for entry in found.sets] == ["tt@27", "slow@-40"]
    assert found.nominal.g_unit == pytest.approx(item.g_unit, rel=1e-6)


def test_corners_generator_needs_every_set(tmp_path):
    folder = tmp_path / "run" / "spec" / "model" / "tt_temp_27.0"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "sequencer_model_params.txt", folder / "model_params.txt")
    with pytest.raises(corners.CornerError, match="slow@-40"):
        corners.find_parameter_files([tmp_path / "run"])
    with pytest.raises(corners.CornerError, match="does not exist"):
        corners.find_parameter_files([tmp_path / "absent"])
    del_path = tmp_path / "short.txt"
    del_path.write_text("\n".join(line for line in (CASES / "sequencer_model_params.txt").read_text().splitlines()
                                  if not line.startswith("c_line_b")) + "\n")
    with pytest.raises(corners.CornerError, match="c_line_b"):
        corners.parameter_set("tt@27", corners.read_model_params(del_path))


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("slow@85 0.85e-05", "slow@85 oops"), "cannot read"),
    (lambda text: text.replace(" 95.0", ""), "cannot read"),
    (lambda text: text.replace("slow@85", "tt@27"), "given twice"),
    (lambda text: text.replace("tt@27", "tt@28"), "nominal tt@27"),
    (lambda text: text.replace("# runs: ", "# run: "), "naming the runs"),
    (lambda text: text.replace("2.0e-09", "3.0e-09"), "outside one tap"),
    (lambda text: text.replace("1.0e-05", "-1.0e-05"), "must be positive"),
    (lambda text: text.replace("slow@85", "slow85"), "named like"),
])
def test_garbled_corners_file_fails(tmp_path, change, message):
    path = tmp_path / "corners.txt"
    path.write_text(change(TEST_CORNERS.read_text()))
    with pytest.raises(corners.CornerError, match=message):
        corners.load_corners(path)
    setting = design.Setting(name="bp70", centre=70e6, corners=str(path))
    with pytest.raises(design.DesignError, match=message):
        design.Merit(setting)


def test_missing_corners_file_fails(tmp_path):
    setting = design.Setting(name="bp70", centre=70e6, corners=str(tmp_path / "absent.txt"))
    with pytest.raises(design.DesignError, match="does not exist"):
        setting.parameter_sets()
    with pytest.raises(SystemExit):
        design.main(["--name", "bp70", "--centre", "70e6", "--corners", str(tmp_path / "absent.txt"),
                     "--out", str(tmp_path)])
    assert not (tmp_path / "bp70.txt").exists()


# centre option and recorded commands
def test_centre_option_designs_a_70_mhz_table(tmp_path, monkeypatch):
    # two of the starts, to keep the run short
    monkeypatch.setattr(design, "WINDOWS", {name: design.WINDOWS[name] for name in ("kaiser8", "chebwin55")})
    monkeypatch.setattr(design, "PAIR_STARTS", 2)
    design.main(["--name", "bp70", "--centre", "70e6", "--corners", "tests/cases/tap_corners.txt", "--out", str(tmp_path)])
    path = tmp_path / "bp70.txt"
    codes = load_codes(path)
    text = path.read_text()
    assert "# command: python3 -m taps.design --name bp70 --centre 70e6 --guard 50e6 --corners tests/cases/tap_corners.txt\n" in text
    assert "stopband 0 to 20 MHz and 120 to 200 MHz" in text
    assert "from the runs tests/cases at revision none" in text
    assert "single steps from 10 starts, pair steps on the best 2" in text
    worst = [WORST_LINE.match(line) for line in text.splitlines() if line.startswith("# worst stopband:")]
    assert len(worst) == 1 and worst[0] and float(worst[0].group(1)) >= STOPBAND_FLOOR
    merit = design.Merit(design.Setting(name="bp70", centre=70e6), corners.load_corners(TEST_CORNERS).sets,
                         margin=(1.0,), step=design.REPORT_STEP)
    assert float(worst[0].group(1)) == pytest.approx(merit(codes), abs=0.05)
    grid = np.arange(0.0, 200.5e6, 0.5e6)
    peak = grid[np.abs(design.sweep_response(codes, corners.load_corners(TEST_CORNERS).nominal, grid)).argmax()]
    assert abs(peak - 70e6) <= 5e6


@pytest.mark.parametrize("centre", ["151e6", "-1e6"])
def test_centre_outside_the_range_fails(centre, tmp_path):
    with pytest.raises(SystemExit):
        design.main(["--name", "bad", "--centre", centre, "--out", str(tmp_path)])
    assert not list(tmp_path.iterdir())


def test_guard_beyond_50_mhz_fails():
    with pytest.raises(design.DesignError, match="guard"):
        design.Setting(name="wide", centre=70e6, guard=60e6)


@pytest.mark.parametrize("setting", [
    design.Setting(name="bp70", centre=70e6),
    design.Setting(name="odd", centre=72.3e6, guard=40e6, corners="tests/cases/tap_corners.txt"),
])
def test_command_reads_back_to_its_setting(setting):
    assert design.setting_from_command(design.command(setting)) == setting


GOOD = "python3 -m taps.design --name bp70 --centre 70e6 --guard 50e6"


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("70e6", "70000000"), "canonical"),
    (GOOD.replace("--guard", "--gaurd"), "does not parse"),
    (GOOD.replace("taps.design", "taps.bank"), "is not a"),
    (GOOD + " --out build", "output folder"),
    (GOOD + " --corners", "does not parse"),
    (GOOD + " --corners taps/corners.txt", "canonical"),
    (GOOD.replace("--name bp70", "--name 'bp70"), "does not split"),
    (GOOD.replace("70e6", "160e6"), "outside 0 to 150 MHz"),
    (GOOD.replace(" --guard 50e6", ""), "canonical"),
    (GOOD + " --spread 0.72 1.28", "does not parse"),
    (GOOD + " --help", "does not parse"),
])
def test_garbled_command_fails(text, message):
    with pytest.raises(design.DesignError, match=message):
        design.setting_from_command(text)


def table_with_header(tmp_path, name, header):
    lines = header + ["# tap code"] + [f"{k} 0" for k in range(design.TAP_COUNT)]
    path = tmp_path / f"{name}.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_garbled_table_header_fails(tmp_path):
    with pytest.raises(TableError, match="0 command lines"):
        bank.recorded_command(table_with_header(tmp_path, "bp70", ["# generated"]))
    with pytest.raises(TableError, match="2 command lines"):
        bank.recorded_command(table_with_header(tmp_path, "bp70", ["# command: " + GOOD] * 2))
    with pytest.raises(TableError, match="generates bp70.txt"):
        bank.recorded_command(table_with_header(tmp_path, "bp80", ["# command: " + GOOD]))
    with pytest.raises(TableError, match="canonical"):
        bank.recorded_command(table_with_header(tmp_path, "bp70", ["# command: " + GOOD + " "]))
    assert bank.recorded_command(table_with_header(tmp_path, "bp70", ["# command: " + GOOD])) == GOOD


def test_bank_check_fails_on_a_missing_table(tmp_path, capsys):
    assert bank.run_bank(["bp70"], tmp_path, tmp_path / "out", 1, True) == 1
    report = capsys.readouterr().out
    assert "FAIL tap table" in report and "bp70.txt does not exist" in report
    assert "0 of 1 tables match" in report


# committed tables
def test_bank_holds_every_setting():
    assert bank.tables() == ["lowpass"] + [f"bp{centre}" for centre in range(10, 160, 10)]
    for name in bank.BANK:
        setting = design.setting_from_command(bank.recorded_command(table_path(name)))
        assert setting.centre == (0.0 if name == "lowpass" else float(name[2:]) * 1e6)
        assert setting.guard <= 50e6
        assert len(load_codes(name)) == design.TAP_COUNT


def worst_line(path):
    lines = [line for line in pathlib.Path(path).read_text().splitlines() if line.startswith("# worst stopband:")]
    if len(lines) != 1:
        raise ValueError(f"{path}: {len(lines)} worst stopband lines")
    match = WORST_LINE.match(lines[0])
    if not match:
        raise ValueError(f"{path}: '{lines[0]}' is not a worst stopband line")
    return float(match.group(1)), float(match.group(2)), match.group(3), int(match.group(4))


def test_worst_line_has_the_parsed_form():
    item = parameter_set("slow@85")
    line = design.worst_line({"set": item, "stopband": 41.26, "at": 62.5e6})
    assert line == "# worst stopband: 41.3 dB at 62.5 MHz, corner slow, 85 C"
    assert WORST_LINE.match(design.worst_line({"set": parameter_set("fast@-40"), "stopband": 40.04, "at": 200e6}))


@pytest.mark.parametrize("name", bank.BANK)
def test_committed_table_rejection(name):
    codes = load_codes(name)
    setting = design.setting_from_command(bank.recorded_command(table_path(name)))
    stopband, at, corner, temperature = worst_line(table_path(name))
    rows, _ = design.figures(codes, setting)
    worst = min(rows, key=lambda row: row["stopband"])
    print(f"{name}: worst stopband {worst['stopband']:.1f} dB at {at:g} MHz, {corner} {temperature} C,"
          f" nominal passband gain {rows[0]['gain']:.3f}")
    assert stopband == pytest.approx(worst["stopband"], abs=0.051)
    assert (corner, temperature) == (worst["set"].corner, worst["set"].temperature)
    assert stopband >= STOPBAND_FLOOR
    assert rows[0]["gain"] >= design.PASS_GAIN_FLOOR


@pytest.fixture(scope="module")
def regenerated(tmp_path_factory):
    out = tmp_path_factory.mktemp("regenerated")
    return out, bank.run_bank([FAST_TABLE], TABLE_FOLDER, out, 1, True)


def test_fast_table_is_the_generator_output(regenerated):
    assert regenerated[1] == 0


def test_bank_check_fails_on_a_changed_code(regenerated, tmp_path):
    lines = table_path(FAST_TABLE).read_text().splitlines()
    tap, code = lines[-1].split()
    lines[-1] = f"{tap} {int(code) + 1}"
    (tmp_path / f"{FAST_TABLE}.txt").write_text("\n".join(lines) + "\n")
    assert bank.compare(FAST_TABLE, tmp_path, regenerated[0]) == (
        f"{FAST_TABLE}: line {len(lines)} differs, committed '{lines[-1]}', regenerated '{tap} {code}'")
