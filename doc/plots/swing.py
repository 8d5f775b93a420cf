# Draws the SVGs under doc/plots/ named swing_*.svg, the gain at 1 Hz against
# the differential output, from the swing.txt files of signoff runs (written
# by benches/swing.spice, one a corner). Generator of those pictures; the
# swing.txt files are not committed. Run from the project's root:
#   python3 doc/plots/swing.py [--from "RUNS"] OUT.svg "TITLE" LABEL=PATH [LABEL=PATH ...]
# where PATH is RUN/spec/swing/CORNER/swing.txt and LABEL names its curve.
# The picture records RUNS, or else the paths, as its source.
import math
import sys
from xml.sax.saxutils import escape

WIDTH = 900
HEIGHT = 560
FLOOR_DB = 60
GAIN_BOTTOM_DB = 30
GAIN_TOP_DB = 85
GAIN_STEP_DB = 10
VDIFF_STEP = 0.5
FONT = "sans-serif"
COLOURS = ["#1f77b4", "#d62728", "#2ca02c", "#ff7f0e", "#9467bd", "#8c564b", "#e377c2", "#17becf",
           "#7f7f7f", "#bcbd22"]
INK = "#000000"
GRID = "#dddddd"
FLOOR_INK = "#555555"
CHARACTER_WIDTH = 7
MARKER_RADIUS = 3
EDGE_TICK = 9


def fail(message):
    sys.exit("swing.py: " + message)


# STEPS FILE
# The supply line first, then one line a step: forced differential output,
# differential output of the .op, gain at 1 Hz in dB, in search order.
def read_steps(path):
    try:
        with open(path) as source:
            lines = source.read().split("\n")
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        fail(f"{path} is not a text file")

    # supply
    words = lines[0].split()
    try:
        supply = float(words[1]) if len(words) == 2 and words[0] == "supply" else 0
    except ValueError:
        supply = 0
    if not supply > 0 or not math.isfinite(supply):
        fail(f"{path}: the first line is not 'supply VOLTS': '{lines[0].strip()}'")

    # steps
    steps = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if words[0] != "step" or len(words) != 4:
            fail(f"{path}: line {number} is not a step of three numbers: '{line.strip()}'")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            values = []
        if len(values) != 3 or not all(math.isfinite(value) for value in values):
            fail(f"{path}: line {number} holds a word that is not a number: '{line.strip()}'")
        steps.append(tuple(values))
    if not steps:
        fail(f"{path}: no steps")
    forced = [step[0] for step in steps]
    if len(set(forced)) != len(forced):
        fail(f"{path}: two steps force the same output")
    return steps


# 60 DB EDGES
# As bowstrip measure-swing: walking out from zero on each side by forced
# output, each edge is interpolated in dB between the last step at or above
# the floor and the first below it, at the differential output of the .op.
# A side without such a pair gets no edge.
def edges(steps):
    zero = [step for step in steps if step[0] == 0]
    if not zero or zero[0][2] < FLOOR_DB:
        return [None, None]
    found = []
    for sign in (-1, 1):
        inside = zero[0]
        edge = None
        for step in sorted((step for step in steps if sign * step[0] > 0), key=lambda step: abs(step[0])):
            if step[2] < FLOOR_DB:
                (_, x1, g1), (_, x2, g2) = inside, step
                edge = x1 + (g1 - FLOOR_DB) * (x2 - x1) / (g1 - g2)
                break
            inside = step
        found.append(edge)
    return found


# DRAWING
def tick_label(value):
    label = f"{value:g}"
    return "0" if label == "-0" else label


def text(x, y, content, size=12, anchor="middle", extra=""):
    return (f'<text x="{x:.1f}" y="{y:.1f}" font-size="{size}" text-anchor="{anchor}"{extra}>'
            f"{escape(content)}</text>")


# Every element carries its own stroke, as some renderers do not pass a
# group's stroke down to its members.
def line(x1, y1, x2, y2, colour, width=1, extra=""):
    return (f'<line x1="{x1:.1f}" y1="{y1:.1f}" x2="{x2:.1f}" y2="{y2:.1f}" '
            f'stroke="{colour}" stroke-width="{width}"{extra}/>')


def marker(x, y, colour, fill):
    return (f'<circle cx="{x:.1f}" cy="{y:.1f}" r="{MARKER_RADIUS}" '
            f'fill="{fill}" stroke="{colour}" stroke-width="1"/>')


def draw(title, curves):
    labels_width = max(len(label) for label, _, _ in curves) * CHARACTER_WIDTH
    left = 70
    right = WIDTH - max(labels_width + 60, 150)
    top = 50
    bottom = HEIGHT - 60

    # x range in whole steps, with zero inside
    vdiffs = [step[1] for _, steps, _ in curves for step in steps]
    x_low = min(0, math.floor(min(vdiffs) / VDIFF_STEP)) * VDIFF_STEP
    x_high = max(0, math.ceil(max(vdiffs) / VDIFF_STEP)) * VDIFF_STEP
    if x_high - x_low < VDIFF_STEP:
        x_high = x_low + VDIFF_STEP

    def to_x(vdiff):
        return left + (vdiff - x_low) / (x_high - x_low) * (right - left)

    # Gains outside 30..85 dB are drawn on the edge of the range with a
    # hollow marker, not left out, so that every step of a curve is shown.
    def to_y(gain):
        gain = min(max(gain, GAIN_BOTTOM_DB), GAIN_TOP_DB)
        return bottom - (gain - GAIN_BOTTOM_DB) / (GAIN_TOP_DB - GAIN_BOTTOM_DB) * (bottom - top)

    out = ['<?xml version="1.0" encoding="UTF-8"?>',
           f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}" '
           f'viewBox="0 0 {WIDTH} {HEIGHT}" font-family="{FONT}">',
           f'<rect x="0" y="0" width="{WIDTH}" height="{HEIGHT}" fill="#ffffff"/>',
           text(WIDTH / 2, 28, title, size=16)]

    # grid, ticks and numbers
    steps_x = round((x_high - x_low) / VDIFF_STEP)
    ticks_x = [x_low + index * VDIFF_STEP for index in range(steps_x + 1)]
    ticks_y = list(range(GAIN_BOTTOM_DB, GAIN_TOP_DB + 1, GAIN_STEP_DB))
    for vdiff in ticks_x:
        out.append(line(to_x(vdiff), top, to_x(vdiff), bottom, GRID))
    for gain in ticks_y:
        out.append(line(left, to_y(gain), right, to_y(gain), GRID))
    for vdiff in ticks_x:
        out.append(line(to_x(vdiff), bottom, to_x(vdiff), bottom + 5, INK))
        out.append(text(to_x(vdiff), bottom + 19, tick_label(vdiff)))
    for gain in ticks_y:
        out.append(line(left - 5, to_y(gain), left, to_y(gain), INK))
        out.append(text(left - 9, to_y(gain) + 4, tick_label(gain), anchor="end"))
    out.append(f'<rect x="{left}" y="{top}" width="{right - left}" height="{bottom - top}" '
               f'fill="none" stroke="{INK}" stroke-width="1"/>')

    # axis titles
    out.append(text((left + right) / 2, HEIGHT - 18, "Differential output (V)", size=13))
    middle = (top + bottom) / 2
    out.append(text(22, middle, "Gain at 1 Hz (dB)", size=13, extra=f' transform="rotate(-90 22 {middle:.1f})"'))

    # 60 dB floor
    # Its label sits beside zero, where every curve is well above the floor.
    floor_y = to_y(FLOOR_DB)
    out.append(line(left, floor_y, right, floor_y, FLOOR_INK, 1.2, ' stroke-dasharray="6 4"'))
    out.append(text(to_x(0) + 6, floor_y - 5, f"{FLOOR_DB} dB", anchor="start", extra=f' fill="{FLOOR_INK}"'))

    # curves, markers and edge ticks
    clipped = False
    for index, (label, steps, found) in enumerate(curves):
        colour = COLOURS[index % len(COLOURS)]
        points = sorted(steps, key=lambda step: step[1])
        path = " ".join(f"{to_x(vdiff):.1f},{to_y(gain):.1f}" for _, vdiff, gain in points)
        out.append(f'<polyline points="{path}" fill="none" stroke="{colour}" stroke-width="1.5"/>')
        for _, vdiff, gain in points:
            inside = GAIN_BOTTOM_DB <= gain <= GAIN_TOP_DB
            clipped = clipped or not inside
            out.append(marker(to_x(vdiff), to_y(gain), colour, colour if inside else "#ffffff"))
        for edge in found:
            if edge is not None:
                out.append(line(to_x(edge), floor_y - EDGE_TICK, to_x(edge), floor_y + EDGE_TICK, colour, 2))

    # legend
    x = right + 20
    y = top + 10
    for index, (label, _, _) in enumerate(curves):
        colour = COLOURS[index % len(COLOURS)]
        out.append(line(x, y, x + 24, y, colour, 1.5))
        out.append(marker(x + 12, y, colour, colour))
        out.append(text(x + 32, y + 4, label, anchor="start"))
        y += 20
    y += 10
    out.append(line(x + 12, y - EDGE_TICK, x + 12, y + EDGE_TICK, INK, 2))
    out.append(text(x + 32, y + 4, f"{FLOOR_DB} dB edge", anchor="start"))
    if clipped:
        y += 24
        out.append(marker(x + 12, y, INK, "#ffffff"))
        out.append(text(x + 32, y + 4, "off the scale", anchor="start"))

    out.append("</svg>")
    return "\n".join(out) + "\n"


def main(arguments):
    runs = None
    if arguments[:1] == ["--from"]:
        if len(arguments) < 2:
            fail("--from needs the runs it names")
        runs, arguments = arguments[1], arguments[2:]
    if len(arguments) < 3:
        sys.stderr.write('usage: python3 doc/plots/swing.py [--from "RUNS"] OUT.svg "TITLE" LABEL=PATH [LABEL=PATH ...]\n')
        sys.exit(2)
    output, title = arguments[0], arguments[1]
    curves = []
    for argument in arguments[2:]:
        label, equals, path = argument.partition("=")
        if not equals or not label or not path:
            fail(f"'{argument}' is not LABEL=PATH")
        steps = read_steps(path)
        found = edges(steps)
        for side, edge in zip(("negative", "positive"), found):
            if edge is None:
                sys.stderr.write(f"swing.py: {path}: no {FLOOR_DB} dB edge on the {side} side, "
                                 "drawn without its tick\n")
        curves.append((label, steps, found))
    picture = draw(title, curves)
    sources = (runs or " ".join(arguments[2:])).replace("--", "- -")
    picture = picture.replace("\n", f"\n<!-- Drawn by doc/plots/swing.py from {sources} -->\n", 1)
    try:
        with open(output, "w") as target:
            target.write(picture)
    except OSError as error:
        fail(f"cannot write {output}: {error.strerror}")


if __name__ == "__main__":
    main(sys.argv[1:])
