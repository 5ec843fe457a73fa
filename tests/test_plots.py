import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "doc" / "plots.py"
SPEC = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)

SWEEP = """# setting frequency_hz set0 set1, each |H| over the setting's pass gain
lowpass 2.000000e+06 1.000000e+00 1.000000e+00
lowpass 0.000000e+00 1.010000e+00 1.020000e+00
lowpass 5.000000e+05 1.000000e-02 2.000000e-02
lowpass 1.000000e+06 3.000000e-03 1.000000e-03
bp60 6.000000e+07 1.000000e+00 1.000000e+00
bp60 1.800000e+08 6.300000e-03 6.200000e-03
bp60 0.000000e+00 7.000000e-04 7.100000e-04
bp60 5.000000e+05 8.600000e-04 8.700000e-04
bp150 1.500000e+08 1.000000e+00 1.000000e+00
bp150 4.500000e+08 4.200000e-03 4.200000e-03
bp150 0.000000e+00 9.500000e-03 9.500000e-03
bp150 5.000000e+05 9.400000e-03 9.400000e-03
"""

VALUES = """row,where,value,unit,netlist
lowpass_rejection,tt,60.36,dB,schematic
lowpass_rejection,fast,60.0,dB,schematic
lowpass_sets,tt,3.06,%,schematic
bandpass60_rejection,tt,48.7,dB,schematic
bandpass60_image,tt,42.9,dB,schematic
scan_typical,tt,55.9,dB,schematic
scan_corners,tt,55.9,dB,schematic
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# model sweep

def test_sweep_known_answer(tmp_path):
    settings = plots.read_sweep(write(tmp_path, "sweep.txt", SWEEP))
    assert list(settings) == ["lowpass", "bp60", "bp150"]
    assert settings["lowpass"].h3 is None
    assert settings["lowpass"].sweep[1] == (5e5, 1e-2, 2e-2)
    assert settings["bp60"].h3 == (180e6, 6.3e-3, 6.2e-3)
    assert settings["bp60"].centre == 60e6
    assert [tone[0] for tone in settings["bp150"].sweep] == [0.0, 5e5]


def test_worse_set_is_the_larger_in_either_order():
    assert plots.worse_set_db((0.0, 0.01, 0.02)) == pytest.approx(20 * math.log10(0.02))
    assert plots.worse_set_db((0.0, 0.02, 0.01)) == pytest.approx(-33.98, abs=0.01)
    assert plots.worse_set_db((0.0, 0.0, 0.0)) == -math.inf


@pytest.mark.parametrize("old, new", [
    ("lowpass 5.000000e+05 1.000000e-02 2.000000e-02", "lowpass 5.000000e+05 1.0e-02"),
    ("lowpass 5.000000e+05 1.000000e-02", "lowpass 5.000000e+05 x.0e-02"),
    ("lowpass 5.000000e+05 1.000000e-02", "lowpass 5.000000e+05 nan"),
    ("lowpass 5.000000e+05", "lowpass 1.500000e+06"),
    ("bp60 6.000000e+07 1.000000e+00", "bp60 6.000000e+07 0.500000e+00"),
    ("bp60 1.800000e+08", "bp60 1.900000e+08"),
    ("bp150 0.000000e+00", "bp150 1.000000e+06"),
    ("bp150 0.000000e+00", "bp15x 0.000000e+00"),
])
def test_sweep_garbled_fails(tmp_path, old, new):
    assert old in SWEEP
    with pytest.raises(plots.PlotError):
        plots.read_sweep(write(tmp_path, "sweep.txt", SWEEP.replace(old, new, 1)))


def test_sweep_split_setting_fails(tmp_path):
    text = SWEEP + "lowpass 2.000000e+06 1.000000e+00 1.000000e+00\n"
    with pytest.raises(plots.PlotError, match="split"):
        plots.read_sweep(write(tmp_path, "sweep.txt", text))


def test_sweep_missing_or_empty_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_sweep(tmp_path / "absent.txt")
    with pytest.raises(plots.PlotError):
        plots.read_sweep(write(tmp_path, "sweep.txt", "# comment only\n"))


# transistor points

def test_values_known_answer(tmp_path):
    figures = plots.read_values(write(tmp_path, "values.csv", VALUES))
    assert figures[0] == plots.Figure("lowpass_rejection", "tt", 60.36, "dB")
    assert len(figures) == 7


def test_points_sit_at_minus_the_rejection(tmp_path):
    figures = plots.read_values(write(tmp_path, "values.csv", VALUES))
    points, missing = plots.transistor_points(figures, "tt")
    assert missing == []
    stops = {(point.setting, point.frequency): point.level_db for point in points if point.level_db < 0}
    assert stops == {("lowpass", 100e6): -60.36, ("bp60", 100e6): -48.7, ("bp60", 140e6): -42.9, ("bp150", 100e6): -55.9}
    passes = sorted((point.setting, point.frequency) for point in points if point.level_db == 0)
    assert passes == [("bp150", 150e6), ("bp60", 60e6), ("lowpass", 2e6)]


def test_points_take_their_own_corner(tmp_path):
    figures = plots.read_values(write(tmp_path, "values.csv", VALUES))
    points, missing = plots.transistor_points(figures, "fast")
    assert [(point.setting, point.frequency, point.level_db) for point in points] == [
        ("lowpass", 2e6, 0.0), ("lowpass", 100e6, -60.0)]
    assert missing == ["bandpass60_rejection", "bandpass60_image", "scan_corners"]


def test_points_disagreeing_rows_fail(tmp_path):
    text = VALUES.replace("scan_corners,tt,55.9", "scan_corners,tt,44.4")
    with pytest.raises(plots.PlotError, match="disagree"):
        plots.transistor_points(plots.read_values(write(tmp_path, "values.csv", text)), "tt")


def test_points_wrong_unit_fails(tmp_path):
    text = VALUES.replace("bandpass60_image,tt,42.9,dB", "bandpass60_image,tt,42.9,%")
    with pytest.raises(plots.PlotError, match="expected dB"):
        plots.transistor_points(plots.read_values(write(tmp_path, "values.csv", text)), "tt")


def test_values_empty_figure_is_not_measured(tmp_path):
    text = VALUES.replace("bandpass60_image,tt,42.9", "bandpass60_image,tt,")
    points, missing = plots.transistor_points(plots.read_values(write(tmp_path, "values.csv", text)), "tt")
    assert missing == ["bandpass60_image"]


@pytest.mark.parametrize("text", [
    VALUES.replace("row,where,value", "row,corner,value"),
    VALUES.replace("60.36,dB", "60.3x,dB"),
    VALUES.replace("lowpass_sets,tt,3.06,%,schematic", "lowpass_sets,tt,3.06"),
    "",
])
def test_values_garbled_fails(tmp_path, text):
    with pytest.raises(plots.PlotError):
        plots.read_values(write(tmp_path, "values.csv", text))


# pulse waveforms

def pulse_train(starts, width, step=10e-12, stop=20e-9, high=1.8, edge=100e-12):
    times = [index * step for index in range(round(stop / step) + 1)]
    values = []
    for moment in times:
        level = 0.0
        for start in starts:
            if start <= moment < start + edge:
                level = high * (moment - start) / edge
            elif start + edge <= moment < start + width:
                level = high
            elif start + width <= moment < start + width + edge:
                level = high * (1 - (moment - start - width) / edge)
        values.append(level)
    return times, values


def test_waveforms_known_answer(tmp_path):
    text = "0.0 0.0 1.8 0.9\n1e-10 0.5 1.7 1.8\n2e-10 1.0 1.6 1.8\n"
    times, gate_a, gate_b, clock = plots.read_waveforms(write(tmp_path, "pulses.dat", text))
    assert times == [0.0, 1e-10, 2e-10]
    assert gate_a[2] == 1.0 and gate_b[2] == 1.6 and clock[0] == 0.9


@pytest.mark.parametrize("text", [
    "0.0 0.0 1.8\n1e-10 0.5 1.7\n",
    "0.0 0.0 1.8 0.9\n1e-10 0.5 1.7 x\n",
    "1e-10 0.0 1.8 0.9\n0.0 0.5 1.7 1.8\n",
    "0.0 0.0 1.8 0.9\n",
])
def test_waveforms_garbled_fails(tmp_path, text):
    with pytest.raises(plots.PlotError):
        plots.read_waveforms(write(tmp_path, "pulses.dat", text))


@pytest.mark.parametrize("reader", [plots.read_values, plots.read_waveforms])
def test_reader_missing_file_fails(tmp_path, reader):
    with pytest.raises(plots.PlotError, match="missing"):
        reader(tmp_path / "absent")


def test_crossings_interpolate_each_direction():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 1.0, 0.0]
    assert plots.crossings(times, values, 0.25, True) == [pytest.approx(0.25)]
    assert plots.crossings(times, values, 0.25, False) == [pytest.approx(2.75)]


def test_least_gap_known_answer():
    # a pulses at 1 and 6 ns, b at 3.5 and 8.5 ns, each 2.2 ns plus a 0.1 ns edge at both ends
    times, gate_a = pulse_train([1e-9, 6e-9], 2.2e-9)
    _, gate_b = pulse_train([3.5e-9, 8.5e-9], 2.2e-9)
    gap, fall, rise = plots.least_gap(times, gate_a, gate_b, 0.9)
    assert gap == pytest.approx(0.3e-9, abs=1e-12)
    assert fall == pytest.approx(3.25e-9, abs=1e-12)
    assert rise == pytest.approx(3.55e-9, abs=1e-12)


@pytest.mark.parametrize("a_starts, b_starts, expected", [
    # the b to a gap is the shorter one, then the a to b gap
    ([1e-9, 6e-9], [3.6e-9, 8.6e-9], 0.2e-9),
    ([1e-9, 6e-9], [3.4e-9, 8.4e-9], 0.2e-9),
])
def test_least_gap_takes_the_shorter_in_either_order(a_starts, b_starts, expected):
    times, gate_a = pulse_train(a_starts, 2.2e-9)
    _, gate_b = pulse_train(b_starts, 2.2e-9)
    gap, _, _ = plots.least_gap(times, gate_a, gate_b, 0.9)
    assert gap == pytest.approx(expected, abs=1e-12)


def test_least_gap_of_overlapping_pulses_is_negative():
    times, gate_a = pulse_train([1e-9, 6e-9], 2.2e-9)
    _, gate_b = pulse_train([3.0e-9, 8.0e-9], 2.2e-9)
    gap, fall, rise = plots.least_gap(times, gate_a, gate_b, 0.9)
    assert gap == pytest.approx(-0.2e-9, abs=1e-12)
    assert (fall, rise) == (pytest.approx(3.25e-9, abs=1e-12), pytest.approx(3.05e-9, abs=1e-12))


def test_least_gap_without_the_other_dac_fails():
    times, gate_a = pulse_train([1e-9, 6e-9], 2.2e-9)
    with pytest.raises(plots.PlotError):
        plots.least_gap(times, gate_a, [0.0] * len(times), 0.9)


# pictures

def png_chunks(data):
    import struct

    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    chunks, index = {}, 8
    while index < len(data):
        length = struct.unpack(">I", data[index:index + 4])[0]
        chunks[data[index + 4:index + 8]] = data[index + 8:index + 8 + length]
        index += 12 + length
    return chunks


def test_indexed_png_known_answer(tmp_path):
    import zlib

    import numpy as np

    colours = np.array([[0xFFFFFF, 0xFFFFFF, 0x1F5FA8], [0xFFFFFF, 0xD9730D, 0x1F5FA8]], dtype=np.uint32)
    path = tmp_path / "tiny.png"
    plots.write_indexed_png(path, colours, "generated by a test")
    chunks = png_chunks(path.read_bytes())
    assert chunks[b"IHDR"] == bytes([0, 0, 0, 3, 0, 0, 0, 2, 8, 3, 0, 0, 0])
    assert chunks[b"PLTE"] == bytes.fromhex("ffffff1f5fa8d9730d")
    assert chunks[b"tEXt"] == b"Comment\0generated by a test"
    assert zlib.decompress(chunks[b"IDAT"]) == bytes([0, 0, 0, 1, 0, 0, 2, 1])


def test_indexed_maps_rare_colours_to_the_nearest_entry():
    import numpy as np

    colours = np.array([0xFFFFFF] * 5 + [0x000000] * 3 + [0xF0F0F0, 0x101010], dtype=np.uint32)
    palette, pixels = plots.indexed(colours, limit=2)
    assert list(palette) == [0xFFFFFF, 0x000000]
    assert list(pixels) == [0] * 5 + [1] * 3 + [0, 1]


# command line

def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def test_settings_picture_is_drawn(tmp_path):
    out = tmp_path / "settings.png"
    result = run_script("settings", "--sweep", write(tmp_path, "sweep.txt", SWEEP),
                        "--values", write(tmp_path, "values.csv", VALUES), "--out", out)
    assert result.returncode == 0, result.stderr
    assert "3 settings, 7 transistor points" in result.stdout
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert out.stat().st_size < 100_000


def test_settings_without_a_row_fails_unless_partial(tmp_path):
    sweep = write(tmp_path, "sweep.txt", SWEEP)
    values = write(tmp_path, "values.csv", VALUES.replace("bandpass60_image,tt,42.9,dB,schematic\n", ""))
    result = run_script("settings", "--sweep", sweep, "--values", values, "--out", tmp_path / "a.png")
    assert result.returncode != 0
    assert "bandpass60_image" in result.stderr
    assert not (tmp_path / "a.png").exists()
    result = run_script("settings", "--sweep", sweep, "--values", values, "--partial", "--out", tmp_path / "b.png")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "b.png").exists()


def test_pulses_picture_is_drawn(tmp_path):
    times, gate_a = pulse_train([1e-9, 6e-9, 11e-9, 16e-9], 2.2e-9)
    _, gate_b = pulse_train([3.5e-9, 8.5e-9, 13.5e-9, 18.5e-9], 2.2e-9)
    _, clock = pulse_train([0.5e-9, 5.5e-9, 10.5e-9, 15.5e-9], 2.5e-9)
    rows = "".join(f"{t:.6e} {a:.6e} {b:.6e} {c:.6e}\n" for t, a, b, c in zip(times, gate_a, gate_b, clock))
    out = tmp_path / "pulses.png"
    result = run_script("pulses", "--waveforms", write(tmp_path, "pulses.dat", rows), "--start", 5e-9, "--out", out)
    assert result.returncode == 0, result.stderr
    assert "least gap 300.0 ps" in result.stdout
    assert out.stat().st_size < 100_000


@pytest.mark.parametrize("arguments", [
    ["settings", "--sweep", "absent.txt", "--values", "absent.csv", "--out", "x.png"],
    ["pulses", "--waveforms", "absent.dat", "--out", "x.png"],
])
def test_missing_input_fails_with_a_message(tmp_path, arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode != 0
    assert result.stderr.startswith("plots: ") and "missing" in result.stderr
    assert not (tmp_path / "x.png").exists()


def test_garbled_waveforms_fail_with_a_message(tmp_path):
    result = run_script("pulses", "--waveforms", write(tmp_path, "pulses.dat", "0 0 0\n"), "--out", tmp_path / "x.png")
    assert result.returncode != 0
    assert "expected 4 columns" in result.stderr
