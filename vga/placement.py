import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vga import measure, ngspice

PAIRS = 12
OFFSETS = 11 - 2 * np.arange(PAIRS)
LAMBDA_UM = 0.01
TOLERANCE_UM = 1e-3

# Layers of the active area (OD) in Magic's sky130A names, and the channels among them
DIFFUSION = {"ndiff", "ndiffc", "nmos", "nmoslvt", "pdiff", "pdiffc", "pmos", "pmoslvt", "pmoshvt",
             "psubdiff", "psubdiffcont", "nsubdiff", "nsubdiffcont"}
CHANNELS = {"nmos", "nmoslvt"}
PAIR_HALF = re.compile(r"xp([ab])(\d+)_\d+$")
DEPTH = 20

# Pair bias of the stress bench: the core bench's taps at maximum gain and its drains at tt
TAIL_UA = 20
GATE_V = 1.05
DRAIN_V = 1.09
SWEEP_MV = 50
STEP_MV = 1


class PlacementError(Exception):
    pass


def device_names(k):
    return [f"xpa{k}_1", f"xpa{k}_2", f"xpb{k}_1", f"xpb{k}_2", f"xt{k}"]


def read_positions(path):
    """Centre of each instance's bounding box in the parent cell, in um."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise PlacementError(f"{path}: {error.strerror}") from None
    if not lines or lines[0].strip() != "magic":
        raise PlacementError(f"{path} is not a Magic cell file")

    unit = LAMBDA_UM
    positions = {}
    for number, line in enumerate(lines):
        words = line.split()
        if words[:1] == ["magscale"]:
            unit = LAMBDA_UM * int(words[1]) / int(words[2])
        if words[:1] != ["use"]:
            continue
        if len(words) != 3:
            raise PlacementError(f"{path}:{number + 1}: a use line needs a cell and an instance name")
        name = words[2]
        block = {}
        for entry in lines[number + 1:]:
            if not entry.split() or entry.split()[0] in ("use", "<<"):
                break
            block[entry.split()[0]] = entry.split()[1:]
        try:
            a, b, c, d, e, f = (int(value) for value in block["transform"])
            x0, y0, x1, y1 = (int(value) for value in block["box"])
        except (KeyError, ValueError):
            raise PlacementError(f"{path}:{number + 1}: {name} has no readable transform and box") from None
        if name in positions:
            raise PlacementError(f"{path}: {name} is placed twice")
        centre_x, centre_y = (x0 + x1) / 2, (y0 + y1) / 2
        positions[name] = (unit * (a * centre_x + b * centre_y + c), unit * (d * centre_x + e * centre_y + f))
    return positions


def pair_centroids(positions):
    """x centroid of each pair's four halves and its tail, pair 0 first."""
    missing = [name for k in range(PAIRS) for name in device_names(k) if name not in positions]
    if missing:
        raise PlacementError(f"devices missing from the layout: {' '.join(missing)}")
    return np.array([np.mean([positions[name][0] for name in device_names(k)]) for k in range(PAIRS)])


def figures(centroids):
    """(centroid of positive offsets minus that of negative offsets, sum of offset times centroid), in um."""
    difference = centroids[OFFSETS > 0].mean() - centroids[OFFSETS < 0].mean()
    tilt = float(np.sum(OFFSETS * centroids))
    return float(difference), tilt


# DIFFUSION SPACING

@dataclass(frozen=True)
class Finger:
    sa: float  # gate edge to diffusion end, left or bottom, um
    sb: float  # the same on the other side
    w: float
    l: float
    position: float  # centre along the channel, um


def _read_cell(path):
    """Rectangles by layer and placed instances of one Magic cell, in um."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PlacementError(f"{path}: {error.strerror}") from None
    if not lines or lines[0].strip() != "magic":
        raise PlacementError(f"{path} is not a Magic cell file")

    unit = LAMBDA_UM
    layer = None
    rects = []
    uses = []
    for number, line in enumerate(lines):
        words = line.split()
        where = f"{path}:{number + 1}"
        if words[:1] == ["magscale"]:
            unit = LAMBDA_UM * int(words[1]) / int(words[2])
        elif words[:1] == ["<<"]:
            layer = words[1] if len(words) == 3 else None
        elif words[:1] == ["use"]:
            layer = None
            if len(words) != 3:
                raise PlacementError(f"{where}: a use line needs a cell and an instance name")
            uses.append([words[1], words[2], None, where])
        elif words[:1] == ["array"] and uses:
            raise PlacementError(f"{where}: arrayed instances are not read")
        elif words[:1] == ["transform"] and uses and uses[-1][2] is None:
            try:
                a, b, c, d, e, f = (int(value) for value in words[1:])
            except ValueError:
                raise PlacementError(f"{where}: unreadable transform") from None
            uses[-1][2] = (a, b, c * unit, d, e, f * unit)
        elif words[:1] == ["rect"] and layer is not None:
            try:
                x0, y0, x1, y1 = (int(value) * unit for value in words[1:])
            except ValueError:
                raise PlacementError(f"{where}: unreadable rectangle") from None
            rects.append((layer, x0, y0, x1, y1))
    for cell, name, transform, where in uses:
        if transform is None:
            raise PlacementError(f"{where}: {name} has no transform")
    return rects, [(cell, name, transform) for cell, name, transform, where in uses]


def _place(transform, rect):
    a, b, c, d, e, f = transform
    x0, y0, x1, y1 = rect
    xs = (a * x0 + b * y0 + c, a * x1 + b * y1 + c)
    ys = (d * x0 + e * y0 + f, d * x1 + e * y1 + f)
    return min(xs), min(ys), max(xs), max(ys)


def _compose(outer, inner):
    a, b, c, d, e, f = outer
    p, q, r, s, t, u = inner
    return (a * p + b * s, a * q + b * t, a * r + b * u + c, d * p + e * s, d * q + e * t, d * r + e * u + f)


def flatten(path):
    """Every rectangle of the cell and its subcells in the cell's own um, with the top-level instance that holds it."""
    path = Path(path)
    shapes = []

    def walk(cell_path, transform, owner, depth):
        if depth > DEPTH:
            raise PlacementError(f"{cell_path}: subcells nested deeper than {DEPTH}")
        rects, uses = _read_cell(cell_path)
        for layer, *corners in rects:
            shapes.append((layer, _place(transform, corners), owner))
        for cell, name, placement in uses:
            walk(path.parent / f"{cell}.mag", _compose(transform, placement), owner or name, depth + 1)

    walk(path, (1, 0, 0.0, 0, 1, 0.0), None, 0)
    return shapes


def _merge(rects):
    """Join rectangles that share a whole edge, so a channel split into tiles counts once."""
    rects = [tuple(round(value, 6) for value in rect) for rect in rects]
    joined = True
    while joined:
        joined = False
        for i, (x0, y0, x1, y1) in enumerate(rects):
            for j in range(i + 1, len(rects)):
                p0, q0, p1, q1 = rects[j]
                if (x0, x1) == (p0, p1) and (y1 == q0 or q1 == y0) or (y0, y1) == (q0, q1) and (x1 == p0 or p1 == x0):
                    rects[i] = (min(x0, p0), min(y0, q0), max(x1, p1), max(y1, q1))
                    del rects[j]
                    joined = True
                    break
            if joined:
                break
    return rects


def _run_along_x(gate, diffusion):
    """Diffusion ends to the left and right of a gate, the same over its whole width, or None."""
    x0, y0, x1, y1 = gate
    edges = sorted({y0, y1} | {edge for rect in diffusion for edge in (rect[1], rect[3]) if y0 < edge < y1})
    runs = set()
    for low, high in zip(edges, edges[1:]):
        y = (low + high) / 2
        spans = sorted((rect[0], rect[2]) for rect in diffusion if rect[1] < y < rect[3])
        run = None
        for left, right in spans:
            if run and left <= run[1] + 1e-6:
                run[1] = max(run[1], right)
            elif run and run[0] <= x0 + 1e-6 and run[1] >= x1 - 1e-6:
                break
            else:
                run = [left, right]
        if not run or run[0] > x0 + 1e-6 or run[1] < x1 - 1e-6:
            return None
        runs.add((round(run[0], 4), round(run[1], 4)))
    return runs


def finger_spacings(path):
    """SA and SB of every finger of the pair halves (xpa*, xpb*), by half, fingers in order along the channel."""
    shapes = flatten(path)
    diffusion = [rect for layer, rect, owner in shapes if layer in DIFFUSION]
    gates = {}
    for layer, rect, owner in shapes:
        if layer in CHANNELS and owner and PAIR_HALF.match(owner):
            gates.setdefault(owner, []).append(rect)

    spacings = {}
    for owner, rects in gates.items():
        fingers = []
        for gate in _merge(rects):
            x0, y0, x1, y1 = gate
            runs = _run_along_x(gate, diffusion)
            turned = _run_along_x((y0, x0, y1, x1), [(r[1], r[0], r[3], r[2]) for r in diffusion])
            along_x = runs is not None and min(run[0] for run in runs) < x0 - 1e-6 and max(run[1] for run in runs) > x1 + 1e-6
            along_y = turned is not None and min(run[0] for run in turned) < y0 - 1e-6 and max(run[1] for run in turned) > y1 + 1e-6
            if along_x == along_y:
                raise PlacementError(f"{owner}: channel at ({x0:.3f}, {y0:.3f}) um has no clear direction in its diffusion")
            if not along_x:
                runs, (x0, y0, x1, y1) = turned, (y0, x0, y1, x1)
            if len(runs) != 1:
                raise PlacementError(f"{owner}: diffusion beside the channel at ({x0:.3f}, {y0:.3f}) um is not a rectangle")
            (left, right), = runs
            fingers.append(Finger(round(x0 - left, 4), round(right - x1, 4), round(y1 - y0, 4), round(x1 - x0, 4),
                                  round((x0 + x1) / 2, 4)))
        spacings[owner] = sorted(fingers, key=lambda finger: finger.position)
    return spacings


def pair_fingers(spacings):
    """Fingers of side A and side B of each pair, pair 0 first."""
    pairs = {k: {"a": [], "b": []} for k in range(PAIRS)}
    for owner, fingers in spacings.items():
        side, k = PAIR_HALF.match(owner).groups()
        if int(k) not in pairs:
            raise PlacementError(f"{owner}: no pair {k}")
        pairs[int(k)][side] += fingers
    missing = [f"{side.upper()}{k}" for k in pairs for side in ("a", "b") if not pairs[k][side]]
    if missing:
        raise PlacementError(f"no drawn fingers for pair sides {' '.join(missing)}")
    return pairs


def extracted_pairs(path, cell="vga_core"):
    """Total width and channel lengths of each pair side in an extracted netlist, from the gate and drain nets."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PlacementError(f"{path}: {error.strerror}") from None
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    sides = {}
    inside = False
    for line in joined:
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0][0] in "xXmM" and len(words) > 5:
            drain, gate, source = (word.lower() for word in words[1:4])
            values = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
            for k in range(PAIRS):
                for side, own_gate, own_drain in (("a", f"ta{k}", "dn"), ("b", f"tb{11 - k}", "dp")):
                    if gate == own_gate and {drain, source} == {own_drain, f"tail{k}"}:
                        try:
                            width, length = float(values["w"]), float(values["l"])
                        except (KeyError, ValueError):
                            raise PlacementError(f"{path}: {words[0]} has no readable w and l") from None
                        total, lengths = sides.get((k, side), (0.0, set()))
                        sides[(k, side)] = (total + width, lengths | {round(length, 4)})
    if not sides:
        raise PlacementError(f"{path}: no pair devices of {cell}")
    return sides


def check_extraction(pairs, extracted):
    """The drawn fingers of every pair side must be the devices that the extraction found there."""
    for k, fingers in pairs.items():
        for side in ("a", "b"):
            drawn = (round(sum(finger.w for finger in fingers[side]), 4), {finger.l for finger in fingers[side]})
            found = extracted.get((k, side), (0.0, set()))
            if drawn != (round(found[0], 4), found[1]):
                raise PlacementError(f"pair {k} side {side.upper()}: drawn W {drawn[0]} um, L {sorted(drawn[1])} um, "
                                     f"extracted W {found[0]:g} um, L {sorted(found[1])} um")


# STRESS BENCH

def _junction(finger):
    """Each strip beside the finger, shared equally with a finger on its other side, as area and perimeter."""
    # The strip widths only set junction leakage at DC, so both ends take the mean of the two strips.
    area = finger.w * (finger.sa + finger.sb) / 2
    perimeter = finger.sa + finger.sb
    return area, perimeter


def stress_deck(pairs, header):
    lines = ["stress: input offset of each drawn pair from the diffusion spacing of its fingers",
             f".include {header}",
             ".option num_threads=1",
             f"vcommon common 0 {GATE_V}",
             "vdifference difference 0 0",
             "egatea gatea common difference 0 0.5",
             "egateb gateb common difference 0 -0.5"]
    vectors = []
    for k, sides in pairs.items():
        lines += ["", f"* PAIR {k}", f"itail{k} tail{k} 0 {TAIL_UA}u"]
        for side, fingers in sides.items():
            lines.append(f"vdrain{side}{k} drain{side}{k} 0 {DRAIN_V}")
            for number, finger in enumerate(fingers):
                area, perimeter = _junction(finger)
                lines.append(f"xm{side}{k}_{number} drain{side}{k} gate{side} tail{k} tail{k} sky130_fd_pr__nfet_01v8 "
                             f"w={finger.w:g} l={finger.l:g} nf=1 sa={finger.sa:g} sb={finger.sb:g} "
                             f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
            vectors.append(f"let i{side}{k} = -i(vdrain{side}{k})")
    names = " ".join(f"i{side}{k}" for k in pairs for side in ("a", "b"))
    span, step = SWEEP_MV / 1e3, STEP_MV / 1e3
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"dc vdifference {-span:g} {span:g} {step:g}", "let vin = v(difference)", *vectors,
              f"wrdata stress.txt vin {names}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def stress_offsets(pairs, header, folder):
    """Differential gate voltage (A less B) that balances the drain currents of each pair, in V."""
    ngspice.run(Path(folder), "stress", stress_deck(pairs, header))
    names = [f"i{side}{k}" for k in pairs for side in ("a", "b")]
    table = measure.read_table(Path(folder) / "stress.txt", ["vin", *names])
    return {k: measure.balance_point(table["vin"], table[f"ia{k}"] - table[f"ib{k}"]) for k in pairs}


def stress_bench(argv):
    if len(argv) != 1:
        print("usage: python3 -m vga.placement --stress CELL.mag", file=sys.stderr)
        return 2
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    try:
        if not header or not netlist:
            raise PlacementError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the models and the extracted core")
        pairs = pair_fingers(finger_spacings(argv[0]))
        check_extraction(pairs, extracted_pairs(netlist))
        offsets = stress_offsets(pairs, header, folder)
    except (PlacementError, measure.MeasureError) as error:
        print(f"stress bench failed: {error}", file=sys.stderr)
        return 1
    for k, sides in pairs.items():
        drawn = "   ".join(f"{side.upper()} " + " ".join(f"{finger.sa:g}/{finger.sb:g}" for finger in fingers)
                           for side, fingers in sides.items())
        print(f"pair {k:2d}: offset {offsets[k] * 1e3:+8.4f} mV, SA/SB um: {drawn}")
    worst = max(offsets, key=lambda k: abs(offsets[k]))
    print(f"worst pair: {worst}")
    print(f"stress_offset_mv = {abs(offsets[worst]) * 1e3:.5f}")
    return 0


def main(argv):
    if argv[:1] == ["--stress"]:
        return stress_bench(argv[1:])
    if len(argv) != 1:
        print("usage: python3 -m vga.placement [--stress] CELL.mag", file=sys.stderr)
        return 2
    try:
        centroids = pair_centroids(read_positions(argv[0]))
    except PlacementError as error:
        print(f"placement check failed: {error}")
        return 1
    difference, tilt = figures(centroids)
    order = np.argsort(centroids, kind="stable")
    print(f"pairs from left to right: {' '.join(map(str, order))}")
    print(f"centroid_difference_um = {round(difference, 4) + 0.0:.4f}")
    print(f"tilt_um = {round(tilt, 4) + 0.0:.4f}")
    failed = [name for name, value in (("centroid difference", difference), ("tilt", tilt)) if abs(value) > TOLERANCE_UM]
    if failed:
        print(f"placement check failed: {' and '.join(failed)} not zero within {TOLERANCE_UM} um")
        return 1
    print("placement check passed")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
