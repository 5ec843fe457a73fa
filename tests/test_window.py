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
    for writes in (True, False):
        for checks in (True, False):
            plan = window.schedule(writes=writes, reset_checks=checks)
            assert plan["stop"] <= 450e-9
            # set 1's read-out is valid from cycle 6 after its window: at least one whole cycle of it
            last_valid_start = (plan["window0"] + 32 + 6) * PERIOD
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
    assert window.schedule(writes=False, reset_checks=False)["stop"] <= 220e-9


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
    short, short_handle = window.join_queue(tmp_path, window.rank_of(window.schedule(writes=False, reset_checks=False)))
    long, long_handle = window.join_queue(tmp_path, window.rank_of(window.schedule(writes=True)))
    assert window.first_in_line(tmp_path, long)
    assert not window.first_in_line(tmp_path, short)
    long_handle.close()
    assert window.first_in_line(tmp_path, short)
    short_handle.close()


def test_ranks_order_the_runs_by_length():
    ranks = [window.rank_of(window.schedule(writes=writes, reset_checks=checks))
             for writes, checks in ((True, True), (False, True), (False, False))]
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


def write_window(folder, valid_starts, held=(0.05, -0.02), residue=(0.0, 0.0), on_sets=(0.06, -0.025)):
    plan = window.schedule()
    step = 0.1e-9
    lines = []
    for index in range(int(plan["stop"] / step) + 1):
        moment = index * step
        valid = any(start <= moment < start + 4 * PERIOD for start in valid_starts)
        level = held[0] if moment < valid_starts[-1] else held[1]
        set0 = residue[0] if moment > plan["reset_checks"][0] - 2 * PERIOD else on_sets[0]
        set1 = residue[1] if moment > plan["reset_checks"][1] - 2 * PERIOD else on_sets[1]
        lines.append(f"{moment:.4e} {1.3 + level / 2} {1.3 - level / 2} {VDDD if valid else 0.0} "
                     f"{0.55 + set0 / 2} {0.55 - set0 / 2} {0.55 + set1 / 2} {0.55 - set1 / 2}")
    (folder / "window.dat").write_text("\n".join(lines) + "\n")


def expected_starts():
    plan = window.schedule()
    return [(plan["window0"] + 16 + 6) * PERIOD + 0.5e-9, (plan["window0"] + 32 + 6) * PERIOD + 0.5e-9]


def test_read_window_refuses_a_held_sample_shorter_than_a_cycle(tmp_path):
    plan = window.schedule()
    first, _ = expected_starts()
    write_window(tmp_path, [first, plan["stop"] - 3e-9])
    with pytest.raises(window.BenchError, match="less than a clock cycle"):
        window.read_window(tmp_path, 1.8, plan)


def test_read_window_returns_both_sets_in_order(tmp_path):
    write_window(tmp_path, expected_starts(), residue=(0.0002, 0.0))
    held, on_sets, vsd, residue = window.read_window(tmp_path, 1.8, window.schedule())
    assert held == [pytest.approx(0.05), pytest.approx(-0.02)]
    assert on_sets == [pytest.approx(0.06), pytest.approx(-0.025)]
    assert vsd == pytest.approx(1.8 - 1.325, abs=1e-6)
    assert residue == pytest.approx(0.0002)


def test_read_window_reports_a_dead_reset(tmp_path):
    write_window(tmp_path, expected_starts(), residue=(0.0, 0.03))
    _, _, _, residue = window.read_window(tmp_path, 1.8, window.schedule())
    assert residue == pytest.approx(0.03)


def test_read_window_refuses_extra_or_early_samples(tmp_path):
    starts = expected_starts()
    write_window(tmp_path, [starts[0] - 16 * PERIOD] + starts)
    with pytest.raises(window.BenchError, match="3 held samples"):
        window.read_window(tmp_path, 1.8, window.schedule())
    write_window(tmp_path, [start - 3 * PERIOD for start in starts])
    with pytest.raises(window.BenchError, match="first held sample"):
        window.read_window(tmp_path, 1.8, window.schedule())


def test_read_window_refuses_missing_or_short_file(tmp_path):
    with pytest.raises(MeasureError):
        window.read_window(tmp_path, 1.8, window.schedule())
    (tmp_path / "window.dat").write_text("0 1.3 1.3 0\n1e-9 1.3 1.3 0\n")
    with pytest.raises(MeasureError):
        window.read_window(tmp_path, 1.8, window.schedule())


def test_read_window_of_a_short_run_has_no_reset_figure(tmp_path):
    write_window(tmp_path, expected_starts())
    plan = dict(window.schedule(), reset_checks=[])
    held, _, _, residue = window.read_window(tmp_path, 1.8, plan)
    assert held == [pytest.approx(0.05), pytest.approx(-0.02)]
    assert residue is None
