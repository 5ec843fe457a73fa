import cmath
import math

import pytest

from becora import measure
from becora.measure import MeasureError


# tone phasor and rejection

def window_output(phasor, phase_deg):
    return (phasor * cmath.exp(1j * math.radians(phase_deg))).real


def test_phasor_recovers_magnitude_and_sign():
    true = 0.12 * cmath.exp(1j * math.radians(37))
    found = measure.tone_phasor(window_output(true, 0), window_output(true, 90))
    assert abs(found - true) < 1e-12
    swapped = measure.tone_phasor(window_output(true, 90), window_output(true, 0))
    assert abs(swapped - true) > 0.05


def test_rejection_known_ratio():
    wanted = [measure.tone_phasor(0.1, 0.0)]
    unwanted = [measure.tone_phasor(0.0, 0.001)]
    assert measure.rejection_db(wanted, unwanted) == pytest.approx(40.0, abs=1e-9)
    assert measure.rejection_db(unwanted, wanted) == pytest.approx(-40.0, abs=1e-9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_rejection_takes_worse_cap_set(order):
    sets = [(0.1, 0.001), (0.1, 0.002)]
    sets = [sets[i] for i in order]
    wanted = [complex(p, 0) for p, _ in sets]
    unwanted = [complex(s, 0) for _, s in sets]
    assert measure.rejection_db(wanted, unwanted) == pytest.approx(20 * math.log10(50), abs=1e-9)


def test_rejection_refuses_bad_input():
    with pytest.raises(MeasureError):
        measure.rejection_db([1j], [])
    with pytest.raises(MeasureError):
        measure.rejection_db([1j], [0j])
    with pytest.raises(MeasureError):
        measure.tone_phasor(float("nan"), 0.1)
    with pytest.raises(MeasureError):
        measure.tone_phasor("0.1", 0.1)


def test_set_mismatch_allows_phase_advance():
    frequency = 2e6
    first = 0.1 * cmath.exp(0.3j)
    second = first * cmath.exp(1j * 2 * math.pi * frequency * 80e-9)
    assert measure.set_mismatch(first, second, frequency) < 1e-12
    # a set with its outputs swapped reads inverted
    assert measure.set_mismatch(first, -second, frequency) == pytest.approx(2.0)
    # the advance taken the wrong way round is a real error at 2 MHz
    assert measure.set_mismatch(second, first, frequency) > 0.5


# held samples

def test_held_samples_averages_each_valid_interval():
    step = 0.1e-9
    time = [i * step for i in range(1000)]
    valid = [1.8 if 20e-9 <= t < 40e-9 or 70e-9 <= t < 90e-9 else 0.0 for t in time]
    differential = [0.05 if t < 50e-9 else -0.02 for t in time]
    samples = measure.held_samples(time, valid, differential, 0.9)
    assert len(samples) == 2
    assert samples[0][2] == pytest.approx(0.05)
    assert samples[1][2] == pytest.approx(-0.02)
    assert samples[0][0] == pytest.approx(20e-9)


def test_held_samples_refuses_garbled_waveform():
    with pytest.raises(MeasureError):
        measure.held_samples([0, 1e-9], [0, 1], [0], 0.5)
    with pytest.raises(MeasureError):
        measure.held_samples([0, 2e-9, 1e-9], [0, 1, 1], [0, 0, 0], 0.5)


def test_value_at_interpolates_and_refuses_outside():
    time = [0.0, 1e-9, 3e-9]
    values = [0.0, 1.0, -1.0]
    assert measure.value_at(time, values, 0.5e-9) == pytest.approx(0.5)
    assert measure.value_at(time, values, 2e-9) == pytest.approx(0.0)
    assert measure.value_at(time, values, 3e-9) == pytest.approx(-1.0)
    with pytest.raises(MeasureError):
        measure.value_at(time, values, 4e-9)


# conductance DNL

def dnl_file(tmp_path, table):
    path = tmp_path / "rdac_dnl.dat"
    path.write_text("".join(f"{code} {a:.9e} {b:.9e}\n" for code, (a, b) in enumerate(table)))
    return path


def test_dnl_ideal_is_zero(tmp_path):
    unit = 1e-5
    path = dnl_file(tmp_path, [(1e-9 + c * unit, 2e-9 + c * unit) for c in range(64)])
    worst, worst_a, worst_b = measure.dnl_table(path)
    assert worst == pytest.approx(0, abs=1e-6)


def test_dnl_known_step_at_mid_scale():
    unit = 1e-5
    # the 32-unit branch 0.4 LSB light: step 31 to 32 is -0.4 LSB before the endpoint fit
    conductance = [unit * (c - 0.4 * (c >= 32)) for c in range(64)]
    steps = measure.dnl_endpoint(conductance)
    lsb = (conductance[63] - conductance[0]) / 63
    assert steps[31] == pytest.approx((unit * 0.6) / lsb - 1)
    assert steps[31] < -0.39
    assert max(abs(s) for s in steps) == pytest.approx(abs(steps[31]))


@pytest.mark.parametrize("bad", ["a", "b"])
def test_dnl_reports_worse_dac_in_either_order(tmp_path, bad):
    unit = 1e-5
    good = [unit * c for c in range(64)]
    poor = [unit * (c + 0.3 * (c >= 16)) for c in range(64)]
    table = list(zip(poor, good)) if bad == "a" else list(zip(good, poor))
    worst, worst_a, worst_b = measure.dnl_table(dnl_file(tmp_path, table))
    assert worst > 0.25
    assert (worst_a > worst_b) == (bad == "a")


def test_dnl_refuses_missing_short_or_garbled_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.dnl_table(tmp_path / "absent.dat")
    short = dnl_file(tmp_path, [(c * 1e-5, c * 1e-5) for c in range(63)])
    with pytest.raises(MeasureError):
        measure.dnl_table(short)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 1e-9 nan\n" + "".join(f"{c} {c}e-5 {c}e-5\n" for c in range(1, 64)))
    with pytest.raises(MeasureError):
        measure.dnl_table(garbled)
    text = tmp_path / "text.dat"
    text.write_text("".join(f"{c} {c}e-5 x\n" for c in range(64)))
    with pytest.raises(MeasureError):
        measure.dnl_table(text)


def test_dnl_refuses_falling_dac():
    with pytest.raises(MeasureError):
        measure.dnl_endpoint([1e-3 - c * 1e-5 for c in range(64)])


# noise estimate

def test_hold_capacitor_keeps_its_own_ktc():
    # a 0.5 pF hold node at 85 C keeps 99 uV per side, 141 uV differential
    assert measure.ktc_uv(0.5e-12, 85, differential=False) == pytest.approx(99.4, abs=0.2)
    assert measure.ktc_uv(0.5e-12, 85) == pytest.approx(140.6, abs=0.3)


def test_cap_set_ktc_through_follower():
    direct = measure.ktc_uv(4e-12, 85)
    assert direct == pytest.approx(49.7, abs=0.2)
    total, held = measure.noise_total_uv(0.0, 4e-12, 85, 0.87)
    assert held == pytest.approx(43.3, abs=0.3)
    assert total == pytest.approx(held)


def test_noise_adds_in_power():
    total, held = measure.noise_total_uv(30.0, 4e-12, 85, 0.87)
    assert total == pytest.approx(math.hypot(30.0, held))
    assert total < 30.0 + held


def test_noise_refuses_bad_input():
    with pytest.raises(MeasureError):
        measure.ktc_uv(0, 27)
    with pytest.raises(MeasureError):
        measure.noise_total_uv(-1.0, 4e-12, 85, 0.9)
    with pytest.raises(MeasureError):
        measure.noise_total_uv(10.0, 4e-12, 85, 1.5)


def test_printed_figures():
    log = "note\nbuffer_noise_uv = 2.5e+01\nfollower_gain = 0.88\n"
    assert measure.printed_figures(log, ["buffer_noise_uv", "follower_gain"]) == {"buffer_noise_uv": 25.0, "follower_gain": 0.88}
    with pytest.raises(MeasureError):
        measure.printed_figures(log, ["set_capacitance_pf"])
    with pytest.raises(MeasureError):
        measure.printed_figures("follower_gain = abc\n", ["follower_gain"])


# offset of a mismatch sample

def test_remove_offset_restores_a_stop_phasor():
    # a 1 mV offset on both sets swamps a 30 uV stop response; taking it off gives 60 dB back
    wanted, unwanted, offset = complex(0.03, -0.04), complex(30e-6, -40e-6), [1e-3, -0.5e-3]
    pass_0 = [wanted.real + zero for zero in offset]
    pass_90 = [-wanted.imag + zero for zero in offset]
    stop_0 = [unwanted.real + zero for zero in offset]
    stop_90 = [-unwanted.imag + zero for zero in offset]

    def rejection(corrected):
        clean = (lambda values: measure.remove_offset(values, offset)) if corrected else (lambda values: values)
        passband = [measure.tone_phasor(a, b) for a, b in zip(clean(pass_0), clean(pass_90))]
        stopband = [measure.tone_phasor(a, b) for a, b in zip(clean(stop_0), clean(stop_90))]
        return measure.rejection_db(passband, stopband)

    assert rejection(True) == pytest.approx(60.0, abs=1e-6)
    assert rejection(False) < 40.0


def test_remove_offset_keeps_each_set_apart():
    assert measure.remove_offset([0.010, -0.020], [0.001, -0.002]) == pytest.approx([0.009, -0.018])
    assert measure.remove_offset([0.010, -0.020], [-0.002, 0.001]) == pytest.approx([0.012, -0.021])


@pytest.mark.parametrize("held, offset", [
    ([0.01, 0.02], [0.001]),
    ([0.01], [0.001, 0.002]),
    ([0.01, float("nan")], [0.0, 0.0]),
    ([0.01, 0.02], [0.0, None]),
])
def test_remove_offset_refuses_garbled_input(held, offset):
    with pytest.raises(MeasureError):
        measure.remove_offset(held, offset)
