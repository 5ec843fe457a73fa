import math
import shutil

import numpy as np
import pytest

from taps import bank, design
from taps.tables import TABLE_FOLDER, TableError, encode, load_codes, table_path, write_words

G_LSB = 7e-3

# ideal floor of the named tone = circuit row (35 dB lowpass and bp150, 30 dB bp60) plus 10 dB
# kept back for mismatch, C1 and the switches
TONE_FLOOR = {"lowpass": 45.0, "bp60": 40.0, "bp150": 45.0}

# whole stopband over the corner spread, ideal model
STOPBAND_FLOOR = 38.0
KEPT_STOPBAND_FLOOR = 37.0
KEPT_TABLES = ("lowpass", "bp60", "bp150")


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


# merit
def test_rejection_of_two_taps_matches_the_closed_form():
    setting = design.Setting(name="pair", centre=0.0, spread_low=0.9, spread_high=1.1)
    merit = design.Merit(setting)
    codes = codes_with({30: 10, 31: 10})
    _, band = merit.rejection(codes)
    for g_lsb, found in zip(merit.g_lsb, band):
        g = 10 * g_lsb / (1 + 10 * 90 / 100e3)

        def magnitude(frequency):
            return abs(g * (1 - g) + g * np.exp(2j * np.pi * frequency * 2.5e-9))
        # |H| falls from 0 to 200 MHz, so the worst stopband point is the 50 MHz edge
        assert found == pytest.approx(20 * math.log10(magnitude(2e6) / magnitude(50e6)), abs=1e-9)
    assert merit(codes) == pytest.approx(band.min(), abs=1e-12)
    assert band[0] != pytest.approx(band[-1], abs=1e-6)


def test_merit_takes_the_worst_over_the_spread():
    setting = design.Setting(name="bp70", centre=70e6)
    merit = design.Merit(setting)
    codes = load_codes("bp60")
    direct = []
    for g_lsb in merit.g_lsb:
        taps = design.taps_from_codes(codes, g_lsb)
        direct.append(20 * math.log10(design.response(taps, 70e6)[0] / design.response(taps, merit.stopband).max()))
    assert max(direct) - min(direct) > 0.5
    assert merit(codes) == pytest.approx(min(direct), abs=1e-9)


def test_batch_merit_agrees_in_either_order():
    merit = design.Merit(design.Setting(name="bp70", centre=70e6))
    first, second = np.array(load_codes("bp60")), np.array(load_codes("bp150"))
    values = merit.many(np.array([first, second]))
    swapped = merit.many(np.array([second, first]))
    assert values[0] == pytest.approx(merit(first), abs=1e-9)
    assert values[1] == pytest.approx(merit(second), abs=1e-9)
    assert list(swapped) == pytest.approx(list(values[::-1]), abs=1e-12)
    assert abs(values[0] - values[1]) > 1.0


def test_named_tone_merit_allows_the_stopband_to_trail():
    setting = design.Setting(name="bp60", centre=60e6, guard=40e6, stop_tone=100e6, allowance=12.0)
    merit = design.Merit(setting)
    codes = load_codes("bp60")
    tone, band = merit.rejection(codes)
    assert merit(codes) == pytest.approx(np.minimum(tone, band + 12.0).min(), abs=1e-12)
    assert merit.many(np.array([codes]))[0] == pytest.approx(merit(codes), abs=1e-9)


# centre option and recorded commands
def test_centre_option_designs_a_70_mhz_table(tmp_path):
    design.main(["--name", "bp70", "--centre", "70e6", "--pair-starts", "0", "--out", str(tmp_path)])
    path = tmp_path / "bp70.txt"
    codes = load_codes(path)
    text = path.read_text()
    assert "# command: python3 -m taps.design --name bp70 --centre 70e6 --guard 50e6 --spread 0.72 1.28" \
        " --pair-starts 0\n" in text
    assert "stopband 0 to 20 MHz and 120 to 200 MHz" in text
    taps = design.taps_from_codes(codes)
    assert design.response(taps, 70e6)[0] > 30 * design.response(taps, design.stopband_frequencies(70e6, 50e6)).max()
    grid = np.arange(0.0, 200.5e6, 0.5e6)
    assert abs(grid[design.response(taps, grid).argmax()] - 70e6) <= 5e6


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
    design.Setting(name="odd", centre=72.3e6, guard=40e6, floor=41.5),
    design.Setting(name="old", centre=150e6, spread_low=0.7, spread_high=1.42, band_top=100e6,
                   stop_tone=100e6, allowance=12.0, pair_starts=0, g_lsb=5.6e-3),
])
def test_command_reads_back_to_its_setting(setting):
    assert design.setting_from_command(design.command(setting)) == setting


GOOD = "python3 -m taps.design --name bp70 --centre 70e6 --guard 50e6 --spread 0.72 1.28"


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("70e6", "70000000"), "canonical"),
    (GOOD.replace("--guard", "--gaurd"), "does not parse"),
    (GOOD.replace("taps.design", "taps.bank"), "is not a"),
    (GOOD + " --out build", "output folder"),
    (GOOD + " --floor", "does not parse"),
    (GOOD.replace("--name bp70", "--name 'bp70"), "does not split"),
    (GOOD.replace("70e6", "160e6"), "outside 0 to 150 MHz"),
    (GOOD.replace(" --spread 0.72 1.28", ""), "canonical"),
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


def test_bank_check_fails_on_a_changed_code(tmp_path, capsys):
    folder = tmp_path / "tables"
    folder.mkdir()
    shutil.copy(table_path("bp60"), folder)
    lines = (folder / "bp60.txt").read_text().splitlines()
    lines[-1] = lines[-1].rsplit(" ", 1)[0] + " " + str(int(lines[-1].rsplit(" ", 1)[1]) + 1)
    (folder / "bp60.txt").write_text("\n".join(lines) + "\n")
    assert bank.run_bank(["bp60", "bp70"], folder, tmp_path / "out", 2, True) == 2
    report = capsys.readouterr().out
    assert f"FAIL bp60: line {len(lines)} differs" in report
    assert "FAIL tap table" in report and "bp70.txt does not exist" in report
    assert "0 of 2 tables match" in report


# committed tables
def test_bank_holds_every_setting():
    assert bank.tables() == ["lowpass"] + [f"bp{centre}" for centre in range(10, 160, 10)]
    for name in bank.BANK:
        setting = design.setting_from_command(bank.recorded_command(table_path(name)))
        assert setting.centre == (0.0 if name == "lowpass" else float(name[2:]) * 1e6)
        assert setting.guard <= 50e6
        assert len(load_codes(name)) == design.TAP_COUNT


@pytest.mark.parametrize("name", bank.BANK)
def test_committed_table_rejection(name):
    codes = load_codes(name)
    setting = design.setting_from_command(bank.recorded_command(table_path(name)))
    whole = design.figures(codes, setting, spread_low=design.SPREAD_LOW, spread_high=design.SPREAD_HIGH,
                           band_top=design.BAND_TOP)
    print(f"{name}: whole stopband {whole['stopband']:.1f} dB at {whole['at'] / 1e6:g} MHz over g_lsb"
          f" x{design.SPREAD_LOW:g} to x{design.SPREAD_HIGH:g}, passband gain {whole['gain']:.3f}")
    assert whole["stopband"] >= (KEPT_STOPBAND_FLOOR if name in KEPT_TABLES else STOPBAND_FLOOR)
    if setting.stop_tone is not None:
        assert design.figures(codes, setting)["tone"] >= TONE_FLOOR[name]


def test_kept_tables_are_the_generator_output(tmp_path):
    assert bank.run_bank(list(KEPT_TABLES), TABLE_FOLDER, tmp_path, 3, True) == 0
