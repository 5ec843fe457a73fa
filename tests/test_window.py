import re

import pytest

from becora import window
from becora.measure import MeasureError

PERIOD = window.PERIOD
VDDD = 1.8


def pwl_level(text, name, moment):
    """Level of one port's PWL source at a moment, from the generated lines."""
    points = re.search(rf"(?m)^v{name} {name}_src 0 pwl\((.*)\)$", text)[1].split()
    pairs = [(float(points[i]), float(points[i + 1])) for i in range(0, len(points), 2)]
    level = pairs[0][1]
    for when, value in pairs:
        if when <= moment:
            level = value
    return level


def sampled_words(text):
    """(address, data) taken by the write port at each rising edge while tap_we is high."""
    words = []
    for cycle in range(60):
        edge = cycle * PERIOD + 0.4e-9
        if pwl_level(text, "tap_we", edge) > VDDD / 2:
            assert pwl_level(text, "run", edge) < VDDD / 2, "a write while run is high"
            address = sum(int(pwl_level(text, f"tap_addr{bit}", edge) > VDDD / 2) << bit for bit in range(5))
            data = sum(int(pwl_level(text, f"tap_data{bit}", edge) > VDDD / 2) << bit for bit in range(7))
            words.append((address, data))
    return words


def test_ports_write_every_tap_once_before_run():
    codes = [(-1) ** k * (k % 64) for k in range(32)]
    text = window.port_waveforms(codes, VDDD)
    words = sampled_words(text)
    assert [address for address, _ in words] == list(range(32))
    assert words[3] == (3, 0x40 | 3)
    assert words[4] == (4, 4)
    plan = window.schedule()
    assert pwl_level(text, "run", (plan["run_cycle"] + 1) * PERIOD + 0.4e-9) > VDDD / 2
    assert pwl_level(text, "run", plan["run_cycle"] * PERIOD + 0.4e-9) < VDDD / 2


def test_schedule_fits_the_transient_budget():
    plan = window.schedule()
    assert plan["stop"] <= 450e-9
    first_valid = (plan["window0"] + 16 + 6) * PERIOD
    assert plan["reset_checks"][0] > first_valid + 4 * PERIOD
    assert plan["reset_checks"][1] < plan["stop"]


def write_window(folder, valid_starts, held=(0.05, -0.02), residue=(0.0, 0.0)):
    plan = window.schedule()
    step = 0.1e-9
    lines = []
    for index in range(int(plan["stop"] / step) + 1):
        moment = index * step
        valid = any(start <= moment < start + 4 * PERIOD for start in valid_starts)
        level = held[0] if moment < valid_starts[-1] else held[1]
        set0 = residue[0] if moment > plan["reset_checks"][0] - 2 * PERIOD else 0.03
        set1 = residue[1] if moment > plan["reset_checks"][1] - 2 * PERIOD else 0.03
        lines.append(f"{moment:.4e} {1.3 + level / 2} {1.3 - level / 2} {VDDD if valid else 0.0} "
                     f"{0.55 + set0 / 2} {0.55 - set0 / 2} {0.55 + set1 / 2} {0.55 - set1 / 2}")
    (folder / "window.dat").write_text("\n".join(lines) + "\n")


def expected_starts():
    plan = window.schedule()
    return [(plan["window0"] + 16 + 6) * PERIOD + 0.5e-9, (plan["window0"] + 32 + 6) * PERIOD + 0.5e-9]


def test_read_window_returns_both_sets_in_order(tmp_path):
    write_window(tmp_path, expected_starts(), residue=(0.0002, 0.0))
    held, vsd, residue = window.read_window(tmp_path, 1.8)
    assert held == [pytest.approx(0.05), pytest.approx(-0.02)]
    assert vsd == pytest.approx(1.8 - 1.325, abs=1e-6)
    assert residue == pytest.approx(0.0002)


def test_read_window_reports_a_dead_reset(tmp_path):
    write_window(tmp_path, expected_starts(), residue=(0.0, 0.03))
    _, _, residue = window.read_window(tmp_path, 1.8)
    assert residue == pytest.approx(0.03)


def test_read_window_refuses_extra_or_early_samples(tmp_path):
    starts = expected_starts()
    write_window(tmp_path, [starts[0] - 16 * PERIOD] + starts)
    with pytest.raises(window.BenchError, match="3 held samples"):
        window.read_window(tmp_path, 1.8)
    write_window(tmp_path, [start - 3 * PERIOD for start in starts])
    with pytest.raises(window.BenchError, match="first held sample"):
        window.read_window(tmp_path, 1.8)


def test_read_window_refuses_missing_or_short_file(tmp_path):
    with pytest.raises(MeasureError):
        window.read_window(tmp_path, 1.8)
    (tmp_path / "window.dat").write_text("0 1.3 1.3 0\n1e-9 1.3 1.3 0\n")
    with pytest.raises(MeasureError):
        window.read_window(tmp_path, 1.8)
