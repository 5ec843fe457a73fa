#!/usr/bin/env python3
"""Datasheet plots, drawn through the klayout module because matplotlib is not installed."""

import argparse
import colorsys
import csv
import math
import re
import struct
import sys
import zlib
from dataclasses import dataclass
from pathlib import Path

WIDTH = 800
HEIGHT = 500

SETTING_NAME = re.compile(r"lowpass|bp[1-9][0-9]*")

# values.csv rows that place a transistor point: setting, pass tone, stop tone
POINT_ROWS = {
    "lowpass_rejection": ("lowpass", 2e6, 100e6),
    "bandpass60_rejection": ("bp60", 60e6, 100e6),
    "bandpass60_image": ("bp60", 60e6, 140e6),
    "scan_corners": ("bp150", 150e6, 100e6),
    "scan_typical": ("bp150", 150e6, 100e6),
}

# scan_typical and scan_corners print the same figure
POINT_GROUPS = [("lowpass_rejection",), ("bandpass60_rejection",), ("bandpass60_image",), ("scan_corners", "scan_typical")]


class PlotError(Exception):
    pass


def read_lines(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    try:
        return path.read_text().splitlines()
    except UnicodeDecodeError:
        raise PlotError(f"{path} is not a text file") from None


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: '{text}' is not finite")
    return value


# model sweep

@dataclass
class SettingResponse:
    name: str
    pass_tone: tuple
    h3: tuple | None
    sweep: list

    @property
    def centre(self):
        return setting_centre(self.name)


def setting_centre(name):
    return 0.0 if name == "lowpass" else float(name[2:]) * 1e6


def read_sweep(path):
    """Settings of the model's sweep.txt in file order: pass tone, H3 tone of a bandpass, then the sweep.

    Each tone is (frequency_hz, set0, set1), magnitudes over the setting's pass gain.
    """
    rows = {}
    order = []
    seen_data = False
    for number, line in enumerate(read_lines(path), 1):
        where = f"{path}:{number}"
        text = line.strip()
        if not text:
            continue
        if text.startswith("#"):
            if seen_data:
                raise PlotError(f"{where}: comment line among the data")
            continue
        seen_data = True
        fields = text.split()
        if len(fields) != 4:
            raise PlotError(f"{where}: expected 'setting frequency_hz set0 set1', found '{text}'")
        name = fields[0]
        if not SETTING_NAME.fullmatch(name):
            raise PlotError(f"{where}: '{name}' is not a setting name")
        tone = tuple(parse_number(field, where) for field in fields[1:])
        if tone[0] < 0 or tone[1] < 0 or tone[2] < 0:
            raise PlotError(f"{where}: negative frequency or magnitude")
        if name not in rows:
            order.append(name)
            rows[name] = []
        elif order[-1] != name:
            raise PlotError(f"{where}: rows of {name} are split")
        rows[name].append((tone, where))
    if not order:
        raise PlotError(f"{path} holds no settings")

    settings = {}
    for name in order:
        tones = rows[name]
        centre = setting_centre(name)
        (pass_tone, where), rest = tones[0], tones[1:]
        if abs(pass_tone[1] - 1) > 1e-6 or abs(pass_tone[2] - 1) > 1e-6:
            raise PlotError(f"{where}: the first row of {name} must be its pass tone at 1, found {pass_tone[1]:g} {pass_tone[2]:g}")
        if centre and abs(pass_tone[0] - centre) > 1.0:
            raise PlotError(f"{where}: pass tone of {name} at {pass_tone[0]:g} Hz, expected {centre:g}")
        h3 = None
        if centre:
            if not rest or abs(rest[0][0][0] - 3 * centre) > 1.0:
                raise PlotError(f"{where}: {name} has no third-harmonic row at {3 * centre:g} Hz after its pass tone")
            h3, rest = rest[0][0], rest[1:]
        sweep = [tone for tone, _ in rest]
        if len(sweep) < 2 or sweep[0][0] != 0.0:
            raise PlotError(f"{where}: the sweep of {name} must start at 0 Hz and hold two tones or more")
        for (previous, _), (tone, here) in zip(rest, rest[1:]):
            if tone[0] <= previous[0]:
                raise PlotError(f"{here}: sweep frequency of {name} does not rise")
        settings[name] = SettingResponse(name, pass_tone, h3, sweep)
    return settings


def worse_set_db(tone):
    """The larger of the two cap sets' magnitudes, in dB."""
    worse = max(tone[1], tone[2])
    return 20 * math.log10(worse) if worse > 0 else -math.inf


# transistor points

@dataclass
class Figure:
    row: str
    where: str
    value: float | None
    unit: str


def read_values(path):
    """Rows of a sign-off values.csv (row, where, value, unit, netlist). An empty value was not measured."""
    lines = read_lines(path)
    if not lines:
        raise PlotError(f"{path} is empty")
    reader = csv.reader(lines)
    header = next(reader)
    if header[:4] != ["row", "where", "value", "unit"]:
        raise PlotError(f"{path}:1: expected the header 'row,where,value,unit,netlist', found '{lines[0]}'")
    figures = []
    for number, fields in enumerate(reader, 2):
        if not fields:
            continue
        where = f"{path}:{number}"
        if len(fields) != len(header) or not fields[0] or not fields[1]:
            raise PlotError(f"{where}: expected {len(header)} fields, found '{','.join(fields)}'")
        value = parse_number(fields[2], where) if fields[2].strip() else None
        figures.append(Figure(fields[0], fields[1], value, fields[3]))
    return figures


@dataclass
class Point:
    setting: str
    frequency: float
    level_db: float
    row: str


def transistor_points(figures, corner):
    """Pass and stop tones of the rejection rows at one corner, each stop tone at minus its rejection.

    Returns the points and the row groups that had no figure there.
    """
    found = {}
    for figure in figures:
        if figure.row not in POINT_ROWS or figure.where != corner or figure.value is None:
            continue
        if figure.unit != "dB":
            raise PlotError(f"{figure.row} at {corner} is in '{figure.unit}', expected dB")
        if figure.row in found and abs(found[figure.row] - figure.value) > 0.01:
            raise PlotError(f"{figure.row} at {corner} has two figures, {found[figure.row]:g} and {figure.value:g}")
        found[figure.row] = figure.value

    points, missing, passes = [], [], {}
    for group in POINT_GROUPS:
        rows = [row for row in group if row in found]
        if not rows:
            missing.append(group[0])
            continue
        values = {found[row] for row in rows}
        if max(values) - min(values) > 0.01:
            raise PlotError(f"{' and '.join(rows)} disagree at {corner}: {sorted(values)}")
        setting, pass_tone, stop_tone = POINT_ROWS[rows[0]]
        points.append(Point(setting, stop_tone, -found[rows[0]], rows[0]))
        passes[setting] = Point(setting, pass_tone, 0.0, rows[0])
    return list(passes.values()) + points, missing


# pulse waveforms

def read_waveforms(path):
    """Time, DAC A gate, DAC B gate and clock from the bench's wrdata file (one time column)."""
    columns = ([], [], [], [])
    for number, line in enumerate(read_lines(path), 1):
        where = f"{path}:{number}"
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4:
            raise PlotError(f"{where}: expected 4 columns (time, a gate, b gate, clock), found {len(fields)}")
        values = [parse_number(field, where) for field in fields]
        if columns[0] and values[0] < columns[0][-1]:
            raise PlotError(f"{where}: time runs backwards")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise PlotError(f"{path} holds fewer than two time points")
    return columns


def crossings(times, values, level, rising):
    """Times at which the waveform crosses level in one direction, linearly interpolated."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            share = (level - before) / (after - before)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def least_gap(times, gate_a, gate_b, level):
    """Shortest time from the end of one DAC's pulse to the start of the other's next one.

    Returns the gap, the falling edge and the rising edge. Pulses that overlap give a negative gap.
    """
    edges = {}
    for name, gate in (("a", gate_a), ("b", gate_b)):
        rises, falls = crossings(times, gate, level, True), crossings(times, gate, level, False)
        pulses = []
        for rise in rises:
            ends = [fall for fall in falls if fall > rise]
            if ends:
                pulses.append((rise, ends[0]))
        edges[name] = (rises, pulses)
    best = None
    for own, other in (("a", "b"), ("b", "a")):
        for rise, fall in edges[own][1]:
            starts = [moment for moment in edges[other][0] if moment > rise]
            if starts and (best is None or starts[0] - fall < best[0]):
                best = (starts[0] - fall, fall, starts[0])
    if best is None:
        raise PlotError("no pulse of one DAC is followed by a pulse of the other")
    return best


# drawing

def palette(count):
    colours = []
    for index in range(count):
        red, green, blue = colorsys.hsv_to_rgb(0.85 * index / max(count - 1, 1), 0.85, 0.78)
        colours.append((round(red * 255) << 16) | (round(green * 255) << 8) | round(blue * 255))
    return colours


class Canvas:
    """A picture of WIDTH x HEIGHT pixels held as layout shapes, one micrometre to the pixel."""

    def __init__(self, width=WIDTH, height=HEIGHT):
        import klayout.db as db

        self.db = db
        self.width, self.height = width, height
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("plot")
        self.layers = {}
        self.font = db.TextGenerator.default_generator()

    def shapes(self, colour):
        if colour not in self.layers:
            self.layers[colour] = self.layout.layer(len(self.layers) + 1, 0)
        return self.cell.shapes(self.layers[colour])

    def line(self, points, colour, width=1.5, dash=None):
        db = self.db
        if len(points) < 2:
            return
        pieces = [points] if dash is None else dashed(points, dash)
        for piece in pieces:
            self.shapes(colour).insert(db.DPath([db.DPoint(x, y) for x, y in piece], width, width / 2, width / 2, True))

    def polygon(self, points, colour):
        db = self.db
        self.shapes(colour).insert(db.DPolygon([db.DPoint(x, y) for x, y in points]))

    def marker(self, x, y, colour, shape="circle", size=5.0):
        if shape == "circle":
            outline = [(x + size * math.cos(step * math.pi / 8), y + size * math.sin(step * math.pi / 8)) for step in range(16)]
        else:
            outline = [(x + size * 1.3, y), (x, y + size * 1.3), (x - size * 1.3, y), (x, y - size * 1.3)]
        self.polygon(outline, colour)

    def text(self, string, x, y, colour=0x000000, size=11.0, anchor="left", vertical=False):
        """Text whose anchor point (left, centre or right of its baseline) is at x, y."""
        db = self.db
        region = self.font.text(string, 0.001, size / 0.8)
        if vertical:
            region = region.transformed(db.ICplxTrans(1.0, 90.0, False, 0, 0))
        box = region.bbox()
        if vertical:
            along = {"left": box.bottom, "centre": box.center().y, "right": box.top}[anchor]
            shift = db.Vector(round(x * 1000) - box.right, round(y * 1000) - along)
        else:
            along = {"left": box.left, "centre": box.center().x, "right": box.right}[anchor]
            shift = db.Vector(round(x * 1000) - along, round(y * 1000) - box.bottom)
        self.shapes(colour).insert(region.moved(shift))

    def save(self, path, comment):
        import klayout.lay as lay
        import numpy as np

        db = self.db
        view = lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        index = view.show_layout(self.layout, False)
        view.max_hier()
        for colour, layer in self.layers.items():
            properties = lay.LayerProperties()
            properties.source_layer_index = layer
            properties.source_cellview = index
            properties.fill_color = colour
            properties.frame_color = colour
            properties.dither_pattern = 0
            properties.width = 0
            view.insert_layer(view.end_layers(), properties)
        box = db.DBox(0, 0, self.width, self.height)
        buffer = view.get_pixels_with_options(self.width, self.height, 0, 3, 0, box)

        # the buffer holds its width and height, then one little-endian ARGB word a pixel
        words = np.frombuffer(buffer.to_bytes()[8:], dtype="<u4").reshape(self.height, self.width)
        write_indexed_png(path, words & 0xFFFFFF, comment)


def dashed(points, pattern):
    """Pieces of a polyline drawn for pattern[0] pixels and skipped for pattern[1]."""
    pieces, current, drawn, left = [], [points[0]], True, pattern[0]
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        length = math.hypot(x1 - x0, y1 - y0)
        position = 0.0
        while length - position > left:
            position += left
            share = position / length
            point = (x0 + share * (x1 - x0), y0 + share * (y1 - y0))
            if drawn:
                current.append(point)
                pieces.append(current)
            else:
                current = [point]
            drawn = not drawn
            left = pattern[0] if drawn else pattern[1]
        left -= length - position
        if drawn:
            current.append((x1, y1))
    if drawn and len(current) > 1:
        pieces.append(current)
    return pieces


def indexed(colours, limit=256):
    """Palette of at most limit colours and each pixel's index into it.

    The most frequent colours form the palette, and every other colour (the edges that
    oversampling blends) takes its nearest entry. An RGB picture of the plots is twice the size.
    """
    import numpy as np

    unique, inverse, counts = np.unique(colours.ravel(), return_inverse=True, return_counts=True)
    palette = unique[np.argsort(-counts, kind="stable")[:limit]]
    channels = lambda words: np.stack([(words >> shift) & 0xFF for shift in (16, 8, 0)], axis=-1).astype(np.int32)
    distance = ((channels(unique)[:, None, :] - channels(palette)[None, :, :]) ** 2).sum(axis=2)
    return palette, distance.argmin(axis=1)[inverse].reshape(colours.shape).astype(np.uint8)


def png_chunk(kind, body):
    return struct.pack(">I", len(body)) + kind + body + struct.pack(">I", zlib.crc32(kind + body))


def write_indexed_png(path, colours, comment):
    """An 8-bit palette PNG of 0xRRGGBB words, rows from the top, with a tEXt comment."""
    height, width = colours.shape
    palette, pixels = indexed(colours)
    rows = b"".join(b"\0" + pixels[row].tobytes() for row in range(height))
    data = (b"\x89PNG\r\n\x1a\n"
            + png_chunk(b"IHDR", struct.pack(">IIBBBBB", width, height, 8, 3, 0, 0, 0))
            + png_chunk(b"PLTE", b"".join(int(word).to_bytes(3, "big") for word in palette))
            + png_chunk(b"tEXt", b"Comment\0" + comment.encode("latin-1", "replace"))
            + png_chunk(b"IDAT", zlib.compress(rows, 9))
            + png_chunk(b"IEND", b""))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(data)


class Axes:
    def __init__(self, canvas, box, x_range, y_range):
        self.canvas = canvas
        self.left, self.bottom, self.right, self.top = box
        self.x_range, self.y_range = x_range, y_range

    def x(self, value):
        low, high = self.x_range
        return self.left + (value - low) / (high - low) * (self.right - self.left)

    def y(self, value):
        low, high = self.y_range
        value = min(max(value, low), high)
        return self.bottom + (value - low) / (high - low) * (self.top - self.bottom)

    def frame(self, x_ticks, y_ticks, x_label, y_label, x_format="{:g}", y_format="{:g}"):
        canvas = self.canvas
        for tick in x_ticks:
            canvas.line([(self.x(tick), self.bottom), (self.x(tick), self.top)], 0xdddddd, 1.0)
            canvas.text(x_format.format(tick), self.x(tick), self.bottom - 18, size=10, anchor="centre")
        for tick in y_ticks:
            canvas.line([(self.left, self.y(tick)), (self.right, self.y(tick))], 0xdddddd, 1.0)
            canvas.text(y_format.format(tick), self.left - 6, self.y(tick) - 4, size=10, anchor="right")
        box = [(self.left, self.bottom), (self.right, self.bottom), (self.right, self.top), (self.left, self.top), (self.left, self.bottom)]
        canvas.line(box, 0x000000, 1.2)
        canvas.text(x_label, (self.left + self.right) / 2, self.bottom - 40, size=11, anchor="centre")
        canvas.text(y_label, self.left - 48, (self.bottom + self.top) / 2, size=11, anchor="centre", vertical=True)

    def curve(self, xs, ys, colour, width=1.5, dash=None):
        points = [(self.x(x), self.y(y)) for x, y in zip(xs, ys) if self.x_range[0] <= x <= self.x_range[1]]
        self.canvas.line(points, colour, width, dash)


def legend(canvas, x, y, entries, step=190):
    """Entries of (kind, colour, text) in a row, kind 'line', 'circle' or 'diamond'."""
    for kind, colour, text in entries:
        if kind == "line":
            canvas.line([(x, y + 4), (x + 22, y + 4)], colour, 2.0)
        else:
            canvas.marker(x + 11, y + 4, colour, kind, 4.0)
        canvas.text(text, x + 30, y, size=10)
        x += step


def draw_settings(settings, points, missing, corner, out, comment):
    canvas = Canvas()
    axes = Axes(canvas, (70, 70, 780, 440), (0, 200), (-80, 5))
    axes.frame(range(0, 201, 25), range(-80, 1, 10), "FREQUENCY (MHZ)", "RESPONSE OVER PASS GAIN (DB)")
    axes.curve([0, 200], [-35, -35], 0x555555, 1.2, dash=(6, 4))
    canvas.text("-35 DB", axes.right - 4, axes.y(-35) + 4, 0x555555, size=9, anchor="right")

    colours = dict(zip(settings, palette(len(settings))))
    for name, response in settings.items():
        colour = colours[name]
        frequencies = [tone[0] / 1e6 for tone in response.sweep]
        axes.curve(frequencies, [worse_set_db(tone) for tone in response.sweep], colour, 1.4)
        label = "LP" if name == "lowpass" else name[2:]
        canvas.text(label, axes.x(response.centre / 1e6), axes.top + 8, colour, size=9, anchor="centre")

    # layers stack in the order of their first use, so the points' backings, rings, fills and
    # labels take colours of their own that first appear after the curves
    placed = [(axes.x(point.frequency / 1e6), axes.y(point.level_db), point) for point in points]
    for x, y, point in placed:
        if point.level_db < 0:
            label = f"{point.level_db:.1f}"
            canvas.polygon([(x + 8, y - 7), (x + 14 + 7 * len(label), y - 7), (x + 14 + 7 * len(label), y + 8), (x + 8, y + 8)], 0xFFFFFE)
    for x, y, point in placed:
        canvas.marker(x, y, 0x010101, "circle" if point.level_db == 0 else "diamond", 6.5)
    for x, y, point in placed:
        canvas.marker(x, y, colours.get(point.setting, 0x000000) ^ 1, "circle" if point.level_db == 0 else "diamond", 4.5)
    for x, y, point in placed:
        if point.level_db < 0:
            canvas.text(f"{point.level_db:.1f}", x + 11, y - 4, 0x010101, size=9)

    entries = [("line", 0x444444, f"MODEL, {corner.upper()}, WORSE CAP SET"),
               ("circle", 0x000000, "PASS TONE, EXTRACTED"),
               ("diamond", 0x000000, "STOP TONE, EXTRACTED")]
    legend(canvas, axes.left, 10, entries, step=240)
    if missing:
        canvas.text("NO FIGURE: " + ", ".join(row.upper() for row in missing), axes.left, HEIGHT - 16, 0xaa0000, size=9)
    canvas.save(out, comment)


def draw_pulses(columns, start, cycles, out, comment):
    times, gate_a, gate_b, clock = columns
    stop = start + cycles * 5e-9
    if times[0] > start or times[-1] < stop:
        raise PlotError(f"the waveforms span {times[0] * 1e9:g} to {times[-1] * 1e9:g} ns, not {start * 1e9:g} to {stop * 1e9:g} ns")
    inside = [index for index, moment in enumerate(times) if start <= moment <= stop]
    window = [[column[index] for index in inside] for column in columns]
    level = (max(window[3]) + min(window[3])) / 2
    gap, fall, rise = least_gap(*window[:3], level)
    span = (stop - start) * 1e9
    shifted = [(moment - start) * 1e9 for moment in window[0]]

    canvas = Canvas()
    gates = Axes(canvas, (70, 70, 780, 350), (0, span), (-0.1, 2.1))
    gates.frame(range(int(round(span)) + 1), [0, 0.5, 1.0, 1.5, 2.0], "TIME (NS)", "GATE (V)",
                y_format="{:.1f}")
    gates.curve([0, span], [level, level], 0x777777, 1.0, dash=(4, 4))
    gates.curve(shifted, window[1], 0x1f5fa8, 2.0)
    gates.curve(shifted, window[2], 0xd9730d, 2.0)

    clock_axes = Axes(canvas, (70, 380, 780, 460), (0, span), (-0.2, 2.2))
    for corner_points in ([(70, 380), (780, 380)], [(70, 460), (780, 460)], [(70, 380), (70, 460)], [(780, 380), (780, 460)]):
        canvas.line(corner_points, 0x000000, 1.2)
    clock_axes.curve(shifted, window[3], 0x777777, 1.5)
    canvas.text("CLK", 22, 415, size=11)

    left, right = gates.x((fall - start) * 1e9), gates.x((rise - start) * 1e9)
    height = gates.y(level)
    canvas.line([(left, height), (right, height)], 0x000000, 2.5)
    canvas.line([(left, height - 10), (left, height + 10)], 0x000000, 1.0)
    canvas.line([(right, height - 10), (right, height + 10)], 0x000000, 1.0)
    middle = (left + right) / 2
    canvas.line([(middle, height + 10), (middle + 30, height + 60)], 0x000000, 1.0)
    canvas.text(f"GAP {gap * 1e12:.0f} PS", middle + 34, height + 60, size=10)
    canvas.text("HALF SUPPLY", gates.right - 6, height + 9, 0x777777, size=9, anchor="right")

    legend(canvas, gates.left, 10, [("line", 0x1f5fa8, "DAC A, BRANCH 5 NMOS GATE"),
                                    ("line", 0xd9730d, "DAC B, BRANCH 5 NMOS GATE")], step=300)
    canvas.save(out, comment)
    return gap


def main(argv):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots.")
    commands = parser.add_subparsers(dest="command", required=True)
    settings = commands.add_parser("settings", help="model response of every setting with the transistor points")
    settings.add_argument("--sweep", required=True, help="the model bench's sweep.txt")
    settings.add_argument("--values", required=True, action="append", help="a sign-off values.csv, repeatable")
    settings.add_argument("--corner", default="tt")
    settings.add_argument("--partial", action="store_true", help="draw even when a rejection row has no figure")
    settings.add_argument("--out", required=True)
    pulses = commands.add_parser("pulses", help="switch-gate pulses of both DACs")
    pulses.add_argument("--waveforms", required=True, help="pulses.dat of the pulse_waveforms bench")
    pulses.add_argument("--start", type=float, default=10e-9, help="first time shown, s")
    pulses.add_argument("--cycles", type=int, default=2)
    pulses.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)

    if arguments.command == "settings":
        responses = read_sweep(arguments.sweep)
        figures = [figure for path in arguments.values for figure in read_values(path)]
        points, missing = transistor_points(figures, arguments.corner)
        if missing and not arguments.partial:
            raise PlotError(f"no figure at {arguments.corner} for {', '.join(missing)} in {', '.join(arguments.values)}")
        for row in missing:
            print(f"plots: no figure for {row} at {arguments.corner}, drawn without it", file=sys.stderr)
        comment = (f"generated by doc/plots.py settings from {arguments.sweep} and {', '.join(arguments.values)}"
                   f" at {arguments.corner}; do not edit")
        draw_settings(responses, points, missing, arguments.corner, arguments.out, comment)
        print(f"{arguments.out}: {len(responses)} settings, {len(points)} transistor points")
    else:
        comment = f"generated by doc/plots.py pulses from {arguments.waveforms}; do not edit"
        gap = draw_pulses(read_waveforms(arguments.waveforms), arguments.start, arguments.cycles, arguments.out, comment)
        print(f"{arguments.out}: least gap {gap * 1e12:.1f} ps")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except PlotError as error:
        sys.exit(f"plots: {error}")
