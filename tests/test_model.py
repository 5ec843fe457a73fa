import math

import pytest

from becora import model, model_mismatch
from becora.measure import MeasureError

SWING = 2 * model.INPUT_STEP
OMEGA = 2 * math.pi * model.C1_FREQUENCY


def dac_log(conductance=None, c1=None, line=(500e-15, 510e-15), width=(2.0e-9, 2.1e-9), skew=0.0):
    """Printed figures of a dac deck whose branches have the given conductances and c1."""
    conductance = conductance or {(dac, branch): (2 ** branch) * 1e-5 for dac in "ab" for branch in range(6)}
    c1 = c1 or {(dac, branch): (2 ** branch) * 4.5e-15 for dac in "ab" for branch in range(6)}
    lines, open_admittance = [], 1e-4
    for dac in "ab":
        for branch in range(6):
            lines.append(f"dc_{dac}_s{branch} = {conductance[dac, branch] * SWING:.9e}")
            lines.append(f"dc_{dac}_x{branch} = {-conductance[dac, branch] * SWING:.9e}")
            lines.append(f"y_{dac}{branch} = {open_admittance - OMEGA * c1[dac, branch]:.9e}")
        lines.append(f"y_line_{dac} = {OMEGA * line['ab'.index(dac)]:.9e}")
    lines.append(f"y_open = {open_admittance:.9e}")
    clock = 10.54e-9
    for index, dac in enumerate("ab"):
        total = sum(conductance[dac, branch] for branch in range(6))
        junction = sum(c1[dac, branch] for branch in range(6))
        lines.append(f"charge_{dac} = {SWING * (total * width[index] + junction):.9e} from= 1e-8 to= 2e-8")
        # gate pulse 0.1 ns wider than the effective one, centred 0.9 ns after its clock edge
        centre = clock + index * model.PERIOD / 2 + 0.9e-9 + (skew if dac == "b" else 0.0)
        lines.append(f"{dac}_rise = {centre - width[index] / 2 - 0.05e-9:.9e}")
        lines.append(f"{dac}_fall = {centre + width[index] / 2 + 0.05e-9:.9e}")
    lines.append(f"clock_rise = {clock:.9e}")
    return "\n".join(lines) + "\n"


def test_dac_figures_known_answer():
    params = model.dac_figures_from(dac_log(width=(2.0e-9, 2.1e-9), skew=30e-12))
    assert params["g_a_s0"] == pytest.approx(1e-5)
    assert params["g_b_x5"] == pytest.approx(32e-5)
    assert params["c1_a3"] == pytest.approx(8 * 4.5e-15, rel=1e-6)
    assert params["c_line_a"] == pytest.approx(500e-15)
    assert params["c_line_b"] == pytest.approx(510e-15)
    assert params["t_pulse_a"] == pytest.approx(2.0e-9, rel=1e-6)
    assert params["t_pulse_b"] == pytest.approx(2.1e-9, rel=1e-6)
    # each pulse starts half its width before its centre, dac b half a period later
    assert params["t_delay_a"] == pytest.approx(0.9e-9 - 1.0e-9, abs=1e-15)
    assert params["t_delay_b"] - params["t_delay_a"] == pytest.approx(30e-12 - 0.05e-9, abs=1e-15)


def test_dac_figures_one_branch_slip_shows():
    conductance = {(dac, branch): (2 ** branch) * 1e-5 for dac in "ab" for branch in range(6)}
    conductance["b", 4] *= 0.75
    params = model.dac_figures_from(dac_log(conductance=conductance))
    assert params["g_b_s4"] == pytest.approx(0.75 * 16e-5)
    assert params["g_a_s4"] == pytest.approx(16e-5)


def test_dac_figures_reject_a_wrong_sign():
    text = dac_log().replace("dc_a_x2 = -", "dc_a_x2 = ")
    with pytest.raises(model.ModelError, match="branch 2 of dac a"):
        model.dac_figures_from(text)


def test_dac_figures_reject_a_missing_line():
    text = "\n".join(line for line in dac_log().splitlines() if not line.startswith("y_b3"))
    with pytest.raises(MeasureError, match="y_b3"):
        model.dac_figures_from(text)


def test_read_figures_known_answer():
    text = (f"r_select = 25\ny_set0 = {OMEGA * 4.2e-12:.9e}\ny_set1 = {OMEGA * 4.3e-12:.9e}\n"
            "held = 0.0915 from= 1 to= 2\nloaded = 0.1 from= 1 to= 2\n")
    params = model.read_figures_from(text)
    assert params["r_series"] == pytest.approx(model.SOURCE_OHM + 25)
    assert params["c_set0"] == pytest.approx(4.2e-12)
    assert params["c_set1"] == pytest.approx(4.3e-12)
    assert params["readout_gain"] == pytest.approx(0.915)


def test_read_figures_reject_an_unloaded_set():
    text = "r_select = 25\ny_set0 = 1e-4\ny_set1 = 1e-4\nheld = 0.001\nloaded = 0.002\n"
    with pytest.raises(model.ModelError, match="cap set 0"):
        model.read_figures_from(text)


def test_worst_rejection_takes_the_worse_set_in_either_order():
    better, worse = [1.0, 0.001], [1.0, 0.01]
    assert model.worst_rejection_db({0: better, 1: worse}, 0, [1]) == pytest.approx(40.0)
    assert model.worst_rejection_db({0: worse, 1: better}, 0, [1]) == pytest.approx(40.0)
    # and the largest stop tone of a set
    assert model.worst_rejection_db({0: [1.0, 0.01, 0.1]}, 0, [1, 2]) == pytest.approx(20.0)
    assert model.worst_rejection_db({0: [1.0, 0.1, 0.01]}, 0, [1, 2]) == pytest.approx(20.0)


def test_stopband_leaves_the_guard_bands_out():
    tones = model.sweep_tones()
    inside = [tones[index] for index in model.stopband_indices(tones, 70e6, 50e6)]
    assert not [tone for tone in inside if 20e6 < tone < 120e6]
    assert 20e6 in inside and 120e6 in inside and 200e6 in inside
    lowpass = [tones[index] for index in model.stopband_indices(tones, 0.0, 50e6)]
    assert min(lowpass) == 50e6
    # the mirror at -10 MHz keeps the band below 40 MHz out
    low = [tones[index] for index in model.stopband_indices(tones, 10e6, 50e6)]
    assert min(low) == 60e6


def test_read_held_rejects_garbled_and_short_files(tmp_path):
    path = tmp_path / "held.txt"
    path.write_text("0 0 0 1 0\n0 1 1e6 0.5 0.5\n1 0 0 1 0\n1 1 1e6 0.5 oops\n")
    with pytest.raises(model.ModelError, match="cannot read"):
        model.read_held(path, [0, 1e6])
    path.write_text("0 0 0 1 0\n1 0 0 1 0\n")
    with pytest.raises(model.ModelError, match="holds 1 tones"):
        model.read_held(path, [0, 1e6])
    path.write_text("0 1 0 1 0\n")
    with pytest.raises(model.ModelError, match="out of order"):
        model.read_held(path, [0])


def ideal_parameters(g_lsb, width=2.0e-9, capacitance=4e-12):
    """Parameters of an ideal pair: binary branches, no c1, line or series resistance."""
    unit = g_lsb * capacitance / width
    params = {"t_pulse_a": width, "t_pulse_b": width, "t_delay_a": 0.2e-9, "t_delay_b": 0.2e-9,
              "c_set0": capacitance, "c_set1": capacitance, "c_line_a": 0.0, "c_line_b": 0.0,
              "r_series": 0.0, "readout_gain": 0.9}
    for dac in model.DACS:
        for branch in model.BRANCHES:
            params[f"g_{dac}_s{branch}"] = params[f"g_{dac}_x{branch}"] = unit * 2 ** branch
            params[f"c1_{dac}{branch}"] = 0.0
    return params


def one_pulse(tmp_path, params, tap, code, tones):
    """Held phasors of set 0 after a table whose only code is at one tap, one (cos, sin) per tone."""
    codes = [0] * 32
    codes[tap] = code
    params_path = tmp_path / "params.txt"
    model.write_parameters(params_path, params, "test")
    binary = model.compile_model(tmp_path, len(tones))
    held = model.run_setting(tmp_path, binary, params_path, codes, tones, f"tap{tap}")
    return [complex(cosine, sine) / params["readout_gain"] for _, cosine, sine in held[0]]


def test_one_pulse_at_dc_settles_exponentially(tmp_path):
    # code 63 at a = 0.3, where the first-order pulse would move 0.30
    params = ideal_parameters(0.3 / 63)
    moved = one_pulse(tmp_path, params, 31, 63, [0.0])[0]
    assert moved.real == pytest.approx(1 - math.exp(-0.3), rel=1e-9)
    assert moved.real < 0.27
    assert moved.imag == pytest.approx(0.0, abs=1e-12)


def test_one_pulse_of_a_tone_against_the_closed_form(tmp_path):
    params = ideal_parameters(4e-3, width=2.1e-9)
    for dac in model.DACS:
        for branch in model.BRANCHES:
            params[f"c1_{dac}{branch}"] = 5e-15 * 2 ** branch
    params["r_series"] = 80.0
    code, tap, capacitance = -45, 20, 4e-12
    conductance = sum(params[f"g_a_x{branch}"] for branch in model.BRANCHES if 45 >> branch & 1)
    junction = 45 * 5e-15
    total = capacitance + junction
    a = 2.1e-9 * conductance / ((1 + conductance * 80.0) * total)
    rate = a / 2.1e-9

    def closed_form(frequency, start):
        omega = 2 * math.pi * frequency
        phasor = complex(math.cos(omega * start), math.sin(omega * start))
        rise = rate * (complex(math.cos(omega * 2.1e-9), math.sin(omega * 2.1e-9)) - math.exp(-a)) / complex(rate, omega)
        return -(math.exp(-a) * junction / total * phasor + phasor * rise)

    tones = [1e6, 137e6, 199.5e6]
    found = one_pulse(tmp_path, params, tap, code, tones)

    # the pulse starts t_delay after a clock edge, which the slow tone's phase places
    start = math.atan2(-found[0].imag, -found[0].real) / (2 * math.pi * 1e6)
    edges = round((start - params["t_delay_a"]) / 2.5e-9)
    start = edges * 2.5e-9 + params["t_delay_a"]
    for frequency, value in zip(tones, found):
        expected = closed_form(frequency, start)
        assert abs(value - expected) <= 1e-9 * abs(expected)
    assert abs(found[0]) > 1.2 * abs(found[2]) > 0


def test_write_parameters_rejects_a_missing_one(tmp_path):
    params = ideal_parameters(5e-3)
    del params["c1_b2"]
    with pytest.raises(model.ModelError, match="c1_b2"):
        model.write_parameters(tmp_path / "params.txt", params, "test")


def test_code_scales_known_answer_and_zero_reference():
    nominal = ([code * 1e-5 for code in range(64)], [code * 1e-5 for code in range(64)])
    sample = ([code * 1e-5 for code in range(64)], [code * 1.1e-5 for code in range(64)])
    scales = model_mismatch.code_scales(sample, nominal)
    assert scales["scale_a5"] == pytest.approx(1.0)
    assert scales["scale_b63"] == pytest.approx(1.1)
    broken = ([0.0] * 64, nominal[1])
    with pytest.raises(MeasureError, match="dac a code 1"):
        model_mismatch.code_scales(sample, broken)


def test_model_and_tap_designer_agree_on_a_whole_sweep(tmp_path):
    from taps import corners, design, tables

    unit, junction, width, series, cap_set, line = 1e-5, 4.5e-15, 2.07e-9, 74.0, 4.2e-12, 0.54e-12
    params = ideal_parameters(5e-3, width=width, capacitance=cap_set)
    for dac in model.DACS:
        params[f"c_line_{dac}"] = line
        for branch in model.BRANCHES:
            params[f"g_{dac}_s{branch}"] = params[f"g_{dac}_x{branch}"] = unit * 2 ** branch
            params[f"c1_{dac}{branch}"] = junction * 2 ** branch
    params["r_series"] = series
    params_path = tmp_path / "params.txt"
    model.write_parameters(params_path, params, "test")

    # set 0 takes the first window, with both lines on it from the start
    tones = model.sweep_tones()
    codes = tables.load_codes("bp130")
    binary = model.compile_model(tmp_path, len(tones))
    held = model.run_setting(tmp_path, binary, params_path, codes, tones, "sweep")
    found = [math.hypot(cosine, sine) / params["readout_gain"] for _, cosine, sine in held[0]]

    item = corners.ParameterSet("tt@27", unit, junction, cap_set + 2 * line, width, series)
    expected = abs(design.sweep_response(codes, item, tones))
    difference = [abs(20 * math.log10(value / reference)) for value, reference in zip(found, expected)]
    assert max(difference) <= 0.05
    assert max(found) > 100 * min(found)


def test_lowpass_rejection_gives_one_figure_for_each_stop_tone_in_order(tmp_path):
    params_path = tmp_path / "params.txt"
    model.write_parameters(params_path, ideal_parameters(4e-3), "test")
    alone = model.lowpass_rejection(tmp_path / "alone", params_path)
    forward = model.lowpass_rejection(tmp_path / "forward", params_path, (100e6, 76.6e6))
    backward = model.lowpass_rejection(tmp_path / "backward", params_path, (76.6e6, 100e6))
    assert len(alone) == 1
    assert forward[0] == pytest.approx(alone[0], abs=1e-9)
    assert backward == pytest.approx(forward[::-1], abs=1e-9)
    assert abs(forward[0] - forward[1]) > 1.0
