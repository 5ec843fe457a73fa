import subprocess
import sys

import numpy as np
import pytest

from taps import design
from taps.tables import TableError, encode, load_codes, table_path, write_words

G_LSB = 7e-3

# ideal floor = circuit row (35 dB lowpass and bp150, 30 dB bp60) plus 10 dB
# kept back for mismatch, C1 and the switches
REJECTION_FLOOR = {"lowpass": 45.0, "bp60": 40.0, "bp150": 45.0}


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
    target = 0.02 * design.prototype("bp60", "kaiser6")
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


# committed tables
@pytest.mark.parametrize("setting", list(design.SETTINGS))
def test_committed_table_rejection(setting):
    codes = load_codes(setting)
    tone, band = design.worst_case(codes, setting, design.G_LSB)
    spec = design.SETTINGS[setting]
    print(f"{setting}: {tone:.1f} dB worst case, {spec['pass'] / 1e6:g} MHz against "
          f"{spec['stop'] / 1e6:g} MHz over g_lsb x{design.SPREAD_LOW:g} to x{design.SPREAD_HIGH:g}, "
          f"stopband {band:.1f} dB")
    assert tone >= REJECTION_FLOOR[setting]


def test_committed_tables_are_the_generator_output(tmp_path):
    subprocess.run([sys.executable, "-m", "taps.design", "--out", str(tmp_path)], check=True, capture_output=True)
    for setting in design.SETTINGS:
        assert (tmp_path / f"{setting}.txt").read_text() == table_path(setting).read_text()
