import sys

import numpy as np

PAIRS = 12
OFFSETS = 11 - 2 * np.arange(PAIRS)
LAMBDA_UM = 0.01
TOLERANCE_UM = 1e-3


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


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m vga.placement CELL.mag", file=sys.stderr)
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
