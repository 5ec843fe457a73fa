import math
import re
from pathlib import Path

import pytest

from becora import model, window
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
    plan = window.schedule(writes=True)
    text = window.port_waveforms(codes, VDDD, plan)
    words = sampled_words(text)
    assert [address for address, _ in words] == list(range(32))
    assert words[3] == (3, 0x40 | 3)
    assert words[4] == (4, 4)
    assert pwl_level(text, "run", (plan["run_cycle"] + 1) * PERIOD + 0.4e-9) > VDDD / 2
    assert pwl_level(text, "run", plan["run_cycle"] * PERIOD + 0.4e-9) < VDDD / 2


def test_preloaded_run_writes_nothing_and_starts_after_reset():
    codes = [(-1) ** k * (k % 64) for k in range(32)]
    plan = window.schedule(writes=False)
    text = window.port_waveforms(codes, VDDD, plan)
    assert sampled_words(text) == []
    assert pwl_level(text, "rst_n", (plan["run_cycle"] + 1) * PERIOD + 0.4e-9) > VDDD / 2
    assert pwl_level(text, "run", (plan["run_cycle"] + 1) * PERIOD + 0.4e-9) > VDDD / 2
    assert plan["window0"] < window.schedule(writes=True)["window0"] - 30


def test_memory_images_put_even_taps_in_a_and_odd_taps_in_b():
    codes = [k if k % 3 else -k for k in range(32)]
    memory_a, memory_b = window.memory_images(codes)
    a_words = [int(word, 16) for word in memory_a.split()]
    b_words = [int(word, 16) for word in memory_b.split()]
    assert len(a_words) == len(b_words) == 16
    assert a_words[1] == 2 and b_words[1] == 0x40 | 3
    assert a_words[5] == 10 and b_words[5] == 11


def test_schedules_fit_the_transient_budget():
    for windows, budget in ((2, 450e-9), (4, 550e-9)):
        for writes in (True, False):
            for checks in (True, False):
                plan = window.schedule(writes=writes, reset_checks=checks, windows=windows)
                assert plan["stop"] <= budget
                # the last window's read-out is valid from cycle 6 of the next: at least one whole cycle of it
                last_valid_start = (plan["window0"] + 16 * windows + 6) * PERIOD
                assert plan["stop"] >= last_valid_start + 1.5 * PERIOD
                # power over a whole period of the two cap sets, after the first window has begun
                assert plan["power_from"] == pytest.approx(plan["stop"] - 32 * PERIOD)
                assert plan["power_from"] >= plan["window0"] * PERIOD
                if checks:
                    first_valid = (plan["window0"] + 16 + 6) * PERIOD
                    assert plan["reset_checks"][0] > first_valid + 4 * PERIOD
                    assert plan["reset_checks"][1] < plan["stop"]
                else:
                    assert plan["reset_checks"] == []
    assert window.schedule(writes=False, reset_checks=False, windows=2)["stop"] <= 220e-9


def test_schedule_cycles_of_four_and_two_window_runs():
    preloaded = window.schedule(writes=False)
    assert (preloaded["run_cycle"], preloaded["window0"], preloaded["windows"]) == (2, 4, 4)
    assert preloaded["stop"] == pytest.approx(75.5 * PERIOD)
    assert window.schedule(writes=False, reset_checks=False)["stop"] == pytest.approx(75.5 * PERIOD)
    written = window.schedule(writes=True)
    assert (written["run_cycle"], written["window0"]) == (35, 37)
    assert written["stop"] == pytest.approx(108.5 * PERIOD)
    short = window.schedule(writes=False, reset_checks=False, windows=2)
    assert short["stop"] == pytest.approx(43.5 * PERIOD) and short["phase_step"] is None
    assert window.schedule(writes=False, windows=2)["stop"] == pytest.approx(52 * PERIOD)
    assert window.schedule(writes=True, windows=2)["stop"] == pytest.approx(85 * PERIOD)
    # one run with both phases in place of two runs of one phase each
    assert preloaded["stop"] / (2 * short["stop"]) == pytest.approx(0.868, abs=0.001)


def test_phase_step_lies_between_the_second_and_third_window():
    for writes in (True, False):
        plan = window.schedule(writes=writes)
        third = (plan["window0"] + 32) * PERIOD
        assert plan["phase_step"] == pytest.approx(third - 1.2e-9)
        assert plan["phase_step"] + window.EDGE < third - 1e-9


def test_a_schedule_of_three_windows_is_refused():
    with pytest.raises(window.BenchError):
        window.schedule(windows=3)


def source_level(text, name, moment):
    """Level of a generated behavioural source at one moment."""
    expression = re.search(rf"(?m)^{name} \S+ 0 v=(.*)$", text)[1]
    return eval(expression, {"__builtins__": {}}, {"cos": math.cos, "min": min, "max": max, "time": moment})


def differential(text, moment):
    return source_level(text, "binp", moment) - source_level(text, "binn", moment)


def test_tone_at_a_multiple_of_12_5_mhz_steps_by_plus_90_degrees_at_the_third_window():
    plan = window.schedule(writes=False)
    omega, phase = 2 * math.pi * 100e6, math.radians(30)
    text = window.tone_sources(100e6, 30, 0.15, plan)
    window0 = plan["window0"] * PERIOD
    for moment in (window0 + 3.3e-9, window0 + 85.1e-9, plan["phase_step"] - 1e-12):
        assert differential(text, moment) == pytest.approx(0.15 * math.cos(omega * moment + phase), abs=1e-9)
    for moment in (plan["phase_step"] + window.EDGE + 1e-12, window0 + 161.7e-9, window0 + 250.2e-9):
        assert differential(text, moment) == pytest.approx(-0.15 * math.sin(omega * moment + phase), abs=1e-9)
    for moment in (window0 + 20e-9, window0 + 200e-9):
        common = (source_level(text, "binp", moment) + source_level(text, "binn", moment)) / 2
        assert common == pytest.approx(0.55)


def test_later_windows_see_the_earlier_ones_turned_by_90_degrees_at_any_frequency():
    plan = window.schedule(writes=True)
    omega = 2 * math.pi * 2e6
    text = window.tone_sources(2e6, 0, 0.15, plan)
    window0 = plan["window0"] * PERIOD
    for offset in (1.3e-9, 47.6e-9, 79.0e-9, 121.4e-9, 158.7e-9):
        moment = window0 + offset
        assert differential(text, moment) == pytest.approx(0.15 * math.cos(omega * moment), abs=1e-9)
        # the same place in the window two windows on: the 90 degree tone, -sin
        assert differential(text, moment + 160e-9) == pytest.approx(-0.15 * math.sin(omega * moment), abs=1e-9)


def test_a_two_window_run_keeps_its_phase():
    plan = window.schedule(writes=False, reset_checks=False, windows=2)
    text = window.tone_sources(150e6, 0, 0.15, plan)
    omega = 2 * math.pi * 150e6
    for moment in (3e-9, 120e-9, plan["stop"]):
        assert differential(text, moment) == pytest.approx(0.15 * math.cos(omega * moment), abs=1e-9)


def test_g_lsb_from_gain_inverts_the_tap_model():
    from taps import design

    codes = [3, 7, 12, 18, 24, 28, 30, 31] * 4
    for g_lsb in (4e-3, 7e-3):
        gain = design.response(design.taps_from_codes(codes, g_lsb), 2e6)[0]
        assert window.g_lsb_from_gain(codes, 2e6, gain) == pytest.approx(g_lsb, rel=1e-4)
    gain = design.response(design.taps_from_codes(codes, 4e-3), 2e6)[0]
    assert window.g_lsb_from_gain(codes, 2e6, gain) < 5e-3


def test_g_lsb_from_gain_refuses_a_gain_outside_the_model():
    codes = [3, 7, 12, 18, 24, 28, 30, 31] * 4
    with pytest.raises(window.BenchError):
        window.g_lsb_from_gain(codes, 2e6, 5.0)
    with pytest.raises(window.BenchError):
        window.g_lsb_from_gain(codes, 2e6, 0.0)


def test_slots_hand_out_different_cores(tmp_path, monkeypatch):
    monkeypatch.setenv("TMPDIR", str(tmp_path))
    monkeypatch.setenv("BECORA_SLOTS", "2")
    with window.ngspice_slot() as first:
        with window.ngspice_slot() as second:
            assert {first, second} == {0, 1}
    with window.ngspice_slot() as again:
        assert again == 0


def test_the_queue_serves_requests_in_the_order_they_came(tmp_path):
    first, first_handle = window.join_queue(tmp_path)
    second, second_handle = window.join_queue(tmp_path)
    assert first.name < second.name
    assert window.first_in_line(tmp_path, first)
    assert not window.first_in_line(tmp_path, second)
    # a request whose process has ended leaves an unlocked ticket, which is taken out
    first_handle.close()
    assert window.first_in_line(tmp_path, second)
    assert not first.exists() and second.exists()
    second_handle.close()


def test_a_longer_run_goes_before_an_earlier_shorter_one(tmp_path):
    short, short_handle = window.join_queue(tmp_path, window.rank_of(window.schedule(writes=False, reset_checks=False, windows=2)))
    long, long_handle = window.join_queue(tmp_path, window.rank_of(window.schedule(writes=True)))
    assert window.first_in_line(tmp_path, long)
    assert not window.first_in_line(tmp_path, short)
    long_handle.close()
    assert window.first_in_line(tmp_path, short)
    short_handle.close()


def test_ranks_order_the_runs_by_length():
    ranks = [window.rank_of(window.schedule(writes=writes, reset_checks=checks, windows=windows))
             for writes, checks, windows in ((True, True, 4), (False, True, 4), (False, False, 2))]
    assert ranks == sorted(ranks) and len(set(ranks)) == 3
    assert 0 <= ranks[0] and ranks[-1] < window.LAST_RANK


def test_a_rank_outside_the_queue_is_refused(tmp_path):
    for rank in (-1, window.LAST_RANK + 1):
        with pytest.raises(window.BenchError):
            window.join_queue(tmp_path, rank)


def test_a_ticket_missing_from_the_queue_is_refused(tmp_path):
    ticket, handle = window.join_queue(tmp_path)
    ticket.unlink()
    with pytest.raises(window.BenchError):
        window.first_in_line(tmp_path, ticket)
    handle.close()


def test_a_slot_waits_for_an_earlier_request(tmp_path, monkeypatch):
    monkeypatch.setenv("TMPDIR", str(tmp_path))
    monkeypatch.setenv("BECORA_SLOTS", "2")
    queue = tmp_path / "becora-ngspice-slots" / "queue"
    queue.mkdir(parents=True)
    earlier, earlier_handle = window.join_queue(queue)
    waits = []

    def wait(seconds):
        waits.append(seconds)
        earlier_handle.close()

    monkeypatch.setattr(window.time, "sleep", wait)
    with window.ngspice_slot() as slot:
        assert slot == 0
        assert list(queue.iterdir()) == []
    assert len(waits) == 1


HELD = (0.05, -0.02, 0.03, -0.04)
ON_SETS = (0.06, -0.025, 0.035, -0.045)


def write_window(folder, valid_starts, held=HELD, residue=(0.0, 0.0), on_sets=ON_SETS, plan=None):
    """window.dat of a run: the output and the set being read take each window's value three
    cycles before its valid interval, and each set shows its residue around its reset."""
    plan = plan or window.schedule()
    step = 0.1e-9
    lines = []
    for index in range(int(plan["stop"] / step) + 1):
        moment = index * step
        valid = any(start <= moment < start + 4 * PERIOD for start in valid_starts)
        level = 0.0
        sets = [0.0, 0.0]
        for number, start in enumerate(valid_starts):
            if start - 3 * PERIOD <= moment:
                level = held[min(number, len(held) - 1)]
                sets[number % 2] = on_sets[min(number, len(on_sets) - 1)]
        for cap_set, reset in enumerate(plan["reset_checks"]):
            if reset - 2 * PERIOD < moment < reset + 2 * PERIOD:
                sets[cap_set] = residue[cap_set]
        lines.append(f"{moment:.4e} {1.3 + level / 2} {1.3 - level / 2} {VDDD if valid else 0.0} "
                     f"{0.55 + sets[0] / 2} {0.55 - sets[0] / 2} {0.55 + sets[1] / 2} {0.55 - sets[1] / 2}")
    (folder / "window.dat").write_text("\n".join(lines) + "\n")


def expected_starts(plan=None):
    plan = plan or window.schedule()
    return [(plan["window0"] + 16 * (window_index + 1) + 6) * PERIOD + 0.5e-9 for window_index in range(plan["windows"])]


def test_read_window_refuses_a_held_sample_shorter_than_a_cycle(tmp_path):
    plan = window.schedule()
    starts = expected_starts()
    write_window(tmp_path, starts[:3] + [plan["stop"] - 3e-9])
    with pytest.raises(window.BenchError, match="less than a clock cycle"):
        window.read_window(tmp_path, 1.8, plan)


def test_read_window_returns_four_windows_in_order(tmp_path):
    write_window(tmp_path, expected_starts(), residue=(0.0002, 0.0))
    held, on_sets, vsd, residue = window.read_window(tmp_path, 1.8, window.schedule())
    assert held == [pytest.approx(value) for value in HELD]
    assert on_sets == [pytest.approx(value) for value in ON_SETS]
    assert vsd == pytest.approx(1.8 - (1.3 + 0.04 / 2), abs=1e-6)
    assert residue == pytest.approx(0.0002)


def test_read_window_keeps_the_order_of_unequal_samples_both_ways(tmp_path):
    reversed_held, reversed_sets = tuple(reversed(HELD)), tuple(reversed(ON_SETS))
    write_window(tmp_path, expected_starts(), held=reversed_held, on_sets=reversed_sets)
    held, on_sets, _, _ = window.read_window(tmp_path, 1.8, window.schedule())
    assert held == [pytest.approx(value) for value in reversed_held]
    assert on_sets == [pytest.approx(value) for value in reversed_sets]


def test_read_window_reports_a_dead_reset(tmp_path):
    write_window(tmp_path, expected_starts(), residue=(0.0, 0.03))
    _, _, _, residue = window.read_window(tmp_path, 1.8, window.schedule())
    assert residue == pytest.approx(0.03)


def test_read_window_refuses_a_missing_sample(tmp_path):
    starts = expected_starts()
    for kept in (starts[:3], starts[:2] + starts[3:]):
        write_window(tmp_path, kept, held=HELD[:3])
        with pytest.raises(window.BenchError, match="3 held samples, expected 4"):
            window.read_window(tmp_path, 1.8, window.schedule())


def test_read_window_refuses_extra_or_early_samples(tmp_path):
    starts = expected_starts()
    write_window(tmp_path, [starts[0] - 16 * PERIOD] + starts, held=(0.0,) + HELD)
    with pytest.raises(window.BenchError, match="5 held samples"):
        window.read_window(tmp_path, 1.8, window.schedule())
    write_window(tmp_path, [start - 3 * PERIOD for start in starts])
    with pytest.raises(window.BenchError, match="held sample 1 at"):
        window.read_window(tmp_path, 1.8, window.schedule())
    write_window(tmp_path, starts[:2] + [starts[2] + 3 * PERIOD, starts[3]])
    with pytest.raises(window.BenchError, match="held sample 3 at"):
        window.read_window(tmp_path, 1.8, window.schedule())


def test_read_window_refuses_missing_or_short_file(tmp_path):
    with pytest.raises(MeasureError):
        window.read_window(tmp_path, 1.8, window.schedule())
    (tmp_path / "window.dat").write_text("0 1.3 1.3 0\n1e-9 1.3 1.3 0\n")
    with pytest.raises(MeasureError):
        window.read_window(tmp_path, 1.8, window.schedule())


def test_read_window_of_a_run_without_reset_checks_has_no_reset_figure(tmp_path):
    write_window(tmp_path, expected_starts())
    plan = dict(window.schedule(), reset_checks=[])
    held, _, _, residue = window.read_window(tmp_path, 1.8, plan)
    assert held == [pytest.approx(value) for value in HELD]
    assert residue is None


def run_folders(tmp_path, names):
    folders = {}
    for name in names:
        folders[name] = tmp_path / name
        folders[name].mkdir()
        (folders[name] / "run.sp").write_text("")
    return folders


def test_a_four_window_run_pairs_each_set_at_0_degrees_with_the_same_set_at_90(tmp_path):
    plan = window.schedule()
    folder = run_folders(tmp_path, ["pass"])["pass"]
    write_window(folder, expected_starts())
    phasors, on_sets, least_vsd, residues = window.tone_phasors({("pass", None): folder / "run.sp"},
                                                                {("pass", None): plan}, 1.8)
    assert phasors["pass"][0] == pytest.approx(complex(HELD[0], -HELD[2]))
    assert phasors["pass"][1] == pytest.approx(complex(HELD[1], -HELD[3]))
    assert on_sets["pass"][1] == pytest.approx(complex(ON_SETS[1], -ON_SETS[3]))
    assert len(least_vsd) == 1 and len(residues) == 1


def test_a_two_window_run_with_four_samples_is_refused(tmp_path):
    write_window(tmp_path, expected_starts())
    with pytest.raises(window.BenchError, match="4 held samples, expected 2"):
        window.read_window(tmp_path, 1.8, window.schedule(writes=False, windows=2))


def test_an_offset_run_is_taken_off_window_by_window(tmp_path, capsys):
    plan = window.schedule()
    folders = run_folders(tmp_path, ["pass", "offset"])
    write_window(folders["pass"], expected_starts())
    offsets = (0.001, -0.002, 0.003, 0.0005)
    write_window(folders["offset"], expected_starts(), held=offsets)
    runs = {("pass", None): folders["pass"] / "run.sp", window.OFFSET: folders["offset"] / "run.sp"}
    phasors, _, _, _ = window.tone_phasors(runs, {("pass", None): plan, window.OFFSET: plan}, 1.8)
    assert phasors["pass"][0] == pytest.approx(complex(HELD[0] - offsets[0], -(HELD[2] - offsets[2])))
    assert phasors["pass"][1] == pytest.approx(complex(HELD[1] - offsets[1], -(HELD[3] - offsets[3])))
    assert "offset_uv = 3000.0" in capsys.readouterr().out


def test_every_tone_takes_one_four_window_run(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    codes = [k % 5 - 2 for k in range(32)]
    tones = {"pass": 150e6, "stop": 100e6}
    runs, plans = window.tone_runs(tmp_path / "plain", Path("header.spice"), Path("cells.spice"), codes, VDDD, tones,
                                   port_writes=True)
    assert list(runs) == [("pass", None), ("stop", None)]
    assert [plans[key]["writes"] for key in runs] == [True, False]
    assert all(plan["windows"] == 4 and plan["phase_step"] is not None for plan in plans.values())

    monkeypatch.setenv("SIGNOFF_SEED", "3")
    runs, plans = window.tone_runs(tmp_path / "sample", Path("header.spice"), Path("cells.spice"), codes, VDDD, tones)
    assert list(runs) == [("pass", None), ("stop", None), window.OFFSET]
    assert all(plan["windows"] == 4 for plan in plans.values())
    assert "0.000000e+00*" in (runs[window.OFFSET].parent / "tone.spice").read_text()



# worst stopband line of a table header

CASES = Path(__file__).parent / "cases"


def test_worst_stopband_reads_a_known_line():
    worst = window.worst_stopband(CASES / "worst_stopband_one_line.txt")
    assert worst == {"rejection_db": 41.3, "frequency": pytest.approx(62.5e6), "corner": "slow", "temp": 85.0}
    cold = window.worst_stopband(CASES / "worst_stopband_cold.txt")
    assert (cold["frequency"], cold["corner"], cold["temp"]) == (pytest.approx(137e6), "fast", -40.0)
    typical = window.worst_stopband(CASES / "worst_stopband_tt.txt")
    assert (typical["rejection_db"], typical["corner"], typical["temp"]) == (37.1, "tt", 27.0)


def test_worst_stopband_refuses_a_table_without_the_line():
    with pytest.raises(window.BenchError, match="0 lines"):
        window.worst_stopband(CASES / "worst_stopband_missing.txt")


def test_worst_stopband_refuses_two_lines():
    with pytest.raises(window.BenchError, match="2 lines"):
        window.worst_stopband(CASES / "worst_stopband_two_lines.txt")


def test_worst_stopband_refuses_a_garbled_line():
    with pytest.raises(window.BenchError, match="cannot read"):
        window.worst_stopband(CASES / "worst_stopband_garbled.txt")


def test_worst_stopband_refuses_a_missing_table(tmp_path):
    with pytest.raises(FileNotFoundError):
        window.worst_stopband(tmp_path / "absent.txt")


def test_a_table_is_found_by_setting_or_by_path():
    assert window.table_file("bp150").name == "bp150.txt"
    assert window.table_file("bp150").parent.name == "taps"
    assert window.table_file(CASES / "worst_stopband_one_line.txt") == CASES / "worst_stopband_one_line.txt"


def test_the_pass_tone_is_2_mhz_for_the_lowpass_and_the_centre_for_a_bandpass():
    assert window.pass_tone(window.table_file("lowpass")) == pytest.approx(2e6)
    assert window.pass_tone(window.table_file("bp150")) == pytest.approx(150e6)
    assert window.pass_tone(CASES / "worst_stopband_cold.txt") == pytest.approx(60e6)


def write_row(folder, text):
    folder.mkdir(parents=True)
    (folder / "stopband_row.txt").write_text(text)


def test_summary_lists_the_settings_in_the_order_asked(tmp_path):
    write_row(tmp_path / "bp60" / "spec", "bp60 slow -40 137 44.10 41.90\n")
    write_row(tmp_path / "lowpass" / "spec", "lowpass fast 85 145.5 52.30 40.80\n")
    lines = window.stopband_summary(tmp_path, ["lowpass", "bp60"]).splitlines()
    assert lines[0].split() == ["setting", "corner", "temp_c", "frequency_mhz", "transistors_db", "model_db"]
    assert lines[1].split() == ["lowpass", "fast", "85", "145.5", "52.30", "40.80"]
    assert lines[2].split() == ["bp60", "slow", "-40", "137", "44.10", "41.90"]
    assert window.stopband_summary(tmp_path, ["bp60", "lowpass"]).splitlines()[1].split()[0] == "bp60"


def test_summary_refuses_a_missing_duplicate_or_short_row(tmp_path):
    write_row(tmp_path / "bp60", "bp60 slow -40 137 44.10 41.90\n")
    with pytest.raises(window.BenchError, match="lowpass"):
        window.stopband_summary(tmp_path, ["lowpass", "bp60"])
    write_row(tmp_path / "again", "bp60 slow -40 137 44.10 41.90\n")
    with pytest.raises(window.BenchError, match="second row"):
        window.stopband_summary(tmp_path, ["bp60"])
    write_row(tmp_path / "short", "bp10 slow -40 137\n")
    with pytest.raises(window.BenchError, match="6 fields"):
        window.stopband_summary(tmp_path / "short", ["bp10"])


def test_reset_ends_at_a_falling_input_edge_two_cycles_before_run():
    plan = window.schedule(writes=False)
    text = window.port_waveforms([0] * 32, VDDD, plan)
    first = PERIOD
    # the 400 MHz input falls a quarter cycle before each rising edge of the divided clock
    assert pwl_level(text, "rst_n", first - 0.3 * PERIOD) < VDDD / 2
    assert pwl_level(text, "rst_n", first - 0.2 * PERIOD + window.EDGE) > VDDD / 2
    # the sequencer sees run at least two rising edges after the divider has started
    assert pwl_level(text, "run", (plan["run_cycle"] + 1) * PERIOD + 0.4e-9) > VDDD / 2
    assert pwl_level(text, "run", 2 * PERIOD + 0.4e-9) < VDDD / 2


@pytest.mark.parametrize("duty, edge, expected", [("0.48", "200p", (0.48, 200e-12)), ("0.52", "0.1n", (0.52, 100e-12)),
                                                  (None, None, (0.5, 100e-12))])
def test_clock_input_reads_duty_and_edge(monkeypatch, duty, edge, expected):
    for name, value in (("SIGNOFF_DUTY", duty), ("SIGNOFF_TEDGE", edge)):
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, value)
    assert model.clock_input() == pytest.approx(expected)


@pytest.mark.parametrize("duty, edge", [("48", "200p"), ("0.5", "fast"), ("0.5", "2n"), ("x", "100p")])
def test_clock_input_outside_range_or_garbled_fails(monkeypatch, duty, edge):
    monkeypatch.setenv("SIGNOFF_DUTY", duty)
    monkeypatch.setenv("SIGNOFF_TEDGE", edge)
    with pytest.raises((model.ModelError, ValueError)):
        model.clock_input()
