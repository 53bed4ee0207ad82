import os
import tomllib
from pathlib import Path

import pytest

from vga import placement
from vga.placement import PlacementError

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
ORDER = [9, 0, 8, 3, 11, 1, 4, 10, 2, 7, 5, 6]
SLOT = 1432  # 7.16 um in Magic's half-lambda units
LIMIT_MV = next(row["max"] for row in tomllib.loads((ROOT / "signoff" / "vga_core.toml").read_text())["spec"]
                if row["name"] == "stress_offset")

# A half of a pair as the kit's generator draws it: two 5/0.3 um fingers, source drain source
HALF = """magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect -89 -500 -29 500
rect 29 -500 89 500
<< ndiff >>
rect -147 -500 -135 500
rect -101 -500 -89 500
rect -29 -500 -17 500
rect 17 -500 29 500
rect 89 -500 101 500
rect 135 -500 147 500
<< ndiffc >>
rect -135 -500 -101 500
rect -17 -500 17 500
rect 101 -500 135 500
<< end >>
"""

# One dummy finger, strips of 0.29 um on both sides
DUMMY = """magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect -30 -500 30 500
<< ndiff >>
rect -88 -500 -30 500
rect 30 -500 88 500
<< end >>
"""

# Half centres from the slot centre, 1.18 um apart on one diffusion, or two mirrored islands
ONE_DIFFUSION = [-354, -118, 118, 354]
ISLANDS = [-410, -174, 174, 410]
ABBA = "abba"
BAAB = "baab"


def _slot(k, slot, shape, order, dummies=False):
    centre = SLOT * slot + SLOT // 2
    sides = {ABBA: "abba", BAAB: "baab"}[order]
    count = {"a": 0, "b": 0}
    lines = []
    for side, offset in zip(sides, shape):
        count[side] += 1
        lines += [f"use half  xp{side}{k}_{count[side]}", "timestamp 0",
                  f"transform 1 0 {centre + offset} 0 1 3200", "box -147 -588 147 588"]
    if dummies:
        for number, offset in enumerate((shape[0] - 177, shape[-1] + 177)):
            lines += [f"use dummy  xdummy{k}_{number}", "timestamp 0",
                      f"transform 1 0 {centre + offset} 0 1 3200", "box -88 -500 88 500"]
    return lines


def _write(folder, slots, half=HALF):
    """A core of twelve slots, each slot (shape, order, dummies) by pair."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "half.mag").write_text(half)
    (folder / "dummy.mag").write_text(DUMMY)
    lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    for slot, k in enumerate(ORDER):
        if k in slots:
            lines += _slot(k, slot, *slots[k])
    lines.append("<< end >>")
    (folder / "core.mag").write_text("\n".join(lines) + "\n")
    return folder / "core.mag"


def _every(shape, order=ABBA, dummies=False):
    return {k: (shape, order, dummies) for k in range(12)}


def _netlist(folder, pairs, drop=None):
    lines = [".subckt vga_core vdd vss ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 ta8 ta9 ta10 ta11 "
             "tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 dp dn itail pcm"]
    number = 0
    for k, sides in pairs.items():
        for side, gate, drain in (("a", f"ta{k}", "dn"), ("b", f"tb{11 - k}", "dp")):
            for finger in sides[side]:
                if (k, side) == drop and number % 2:
                    drop = None
                    continue
                lines.append(f"X{number} {drain} {gate} tail{k} tail{k} sky130_fd_pr__nfet_01v8 "
                             f"ad=0.725 pd=5.29 as=0.725 ps=5.29 w={finger.w:g} l={finger.l:g}")
                number += 1
    lines += ["Cw0 dp dn 1e-15", ".ends"]
    path = folder / "extracted.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def header(tmp_path_factory):
    corner = PDK_ROOT / "sky130A" / "libs.tech" / "combined"
    if not (corner / "continuous" / "models_fet.spice").is_file():
        pytest.fail(f"no SKY130 models under {PDK_ROOT}, so the stress bench can't run")
    includes = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
                "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
                "continuous/models_fet.spice", "corners/tt.spice"]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {corner / name}" for name in includes] + [".temp 27", ".param vdd=1.8"]
    path = tmp_path_factory.mktemp("header") / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def _offsets(cell, header, folder):
    return placement.stress_offsets(placement.pair_fingers(placement.finger_spacings(cell)), header, folder)


def _unordered(fingers):
    return sorted(tuple(sorted((finger.sa, finger.sb))) for finger in fingers)


# DRAWN SPACING

def test_one_diffusion_spacings(tmp_path):
    pairs = placement.pair_fingers(placement.finger_spacings(_write(tmp_path, _every(ONE_DIFFUSION))))
    a = [(finger.sa, finger.sb) for finger in pairs[4]["a"]]
    b = [(finger.sa, finger.sb) for finger in pairs[4]["b"]]
    assert a == [(0.29, 4.42), (0.88, 3.83), (3.83, 0.88), (4.42, 0.29)]
    assert b == [(1.47, 3.24), (2.06, 2.65), (2.65, 2.06), (3.24, 1.47)]
    assert {(finger.w, finger.l) for finger in pairs[4]["a"] + pairs[4]["b"]} == {(5.0, 0.3)}


def test_mirrored_islands_spacings(tmp_path):
    pairs = placement.pair_fingers(placement.finger_spacings(_write(tmp_path, _every(ISLANDS))))
    a = [(finger.sa, finger.sb) for finger in pairs[0]["a"]]
    assert a == [(0.29, 2.06), (0.88, 1.47), (1.47, 0.88), (2.06, 0.29)]
    assert _unordered(pairs[0]["a"]) == _unordered(pairs[0]["b"])


def test_dummy_fingers_count_as_diffusion(tmp_path):
    pairs = placement.pair_fingers(placement.finger_spacings(_write(tmp_path, _every(ONE_DIFFUSION, dummies=True))))
    assert [(finger.sa, finger.sb) for finger in pairs[7]["a"]][:2] == [(0.88, 5.01), (1.47, 4.42)]


def test_turned_cell_reads_along_y(tmp_path):
    cell = _write(tmp_path, _every(ISLANDS))
    text = cell.read_text()
    turned = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["transform"]:
            line = f"transform 0 -1 {-int(words[6])} 1 0 {words[3]}"
        turned.append(line)
    cell.write_text("\n".join(turned) + "\n")
    fingers = placement.finger_spacings(cell)["xpa2_1"]
    assert [(finger.w, finger.l) for finger in fingers] == [(5.0, 0.3)] * 2
    assert _unordered(fingers) == [(0.29, 2.06), (0.88, 1.47)]


def test_notched_diffusion_fails(tmp_path):
    notched = HALF.replace("rect -147 -500 -135 500", "rect -147 -500 -135 0")
    with pytest.raises(PlacementError, match="not a rectangle"):
        placement.finger_spacings(_write(tmp_path, _every(ISLANDS), half=notched))


def test_missing_half_fails(tmp_path):
    slots = _every(ISLANDS)
    cell = _write(tmp_path, slots)
    cell.write_text(cell.read_text().replace("use half  xpb3_", "use half  xpz3_"))
    with pytest.raises(PlacementError, match="B3"):
        placement.pair_fingers(placement.finger_spacings(cell))


def test_missing_subcell_fails(tmp_path):
    cell = _write(tmp_path, _every(ISLANDS))
    (tmp_path / "half.mag").unlink()
    with pytest.raises(PlacementError, match="half.mag"):
        placement.finger_spacings(cell)


def test_garbled_rectangle_fails(tmp_path):
    with pytest.raises(PlacementError, match="unreadable rectangle"):
        placement.finger_spacings(_write(tmp_path, _every(ISLANDS), half=HALF.replace("rect 29 -500 89 500", "rect 29 -500 89")))


# EXTRACTION CROSS-CHECK

def test_extraction_agrees(tmp_path):
    pairs = placement.pair_fingers(placement.finger_spacings(_write(tmp_path, _every(ISLANDS))))
    extracted = placement.extracted_pairs(_netlist(tmp_path, pairs))
    assert extracted[(5, "b")] == (20.0, {0.3})
    placement.check_extraction(pairs, extracted)


def test_extraction_missing_finger_fails(tmp_path):
    pairs = placement.pair_fingers(placement.finger_spacings(_write(tmp_path, _every(ISLANDS))))
    extracted = placement.extracted_pairs(_netlist(tmp_path, pairs, drop=(6, "b")))
    with pytest.raises(PlacementError, match="pair 6 side B"):
        placement.check_extraction(pairs, extracted)


def test_extraction_without_pairs_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt vga_core dp dn\nR1 dp dn 1k\n.ends\n")
    with pytest.raises(PlacementError, match="no pair devices"):
        placement.extracted_pairs(path)


# STRESS OFFSET

def test_one_diffusion_fails_limit(tmp_path, header):
    offsets = _offsets(_write(tmp_path / "cell", _every(ONE_DIFFUSION)), header, tmp_path)
    # A has the edge fingers, so its threshold is higher and its gate must sit above B's
    assert offsets[0] * 1e3 == pytest.approx(8.89, abs=0.3)
    assert min(offsets.values()) == max(offsets.values())
    assert abs(offsets[0]) * 1e3 > LIMIT_MV


def test_swapped_halves_swap_sign(tmp_path, header):
    offsets = _offsets(_write(tmp_path / "cell", _every(ONE_DIFFUSION, BAAB)), header, tmp_path)
    assert offsets[11] * 1e3 == pytest.approx(-8.89, abs=0.3)


def test_mirrored_islands_pass_limit(tmp_path, header):
    offsets = _offsets(_write(tmp_path / "cell", _every(ISLANDS)), header, tmp_path)
    assert max(abs(value) for value in offsets.values()) * 1e3 < 0.01 < LIMIT_MV
    flipped = _offsets(_write(tmp_path / "flipped", _every(ISLANDS, BAAB)), header, tmp_path)
    assert max(abs(value) for value in flipped.values()) * 1e3 < 0.01


def test_end_dummies_are_not_enough(tmp_path, header):
    offsets = _offsets(_write(tmp_path / "cell", _every(ONE_DIFFUSION, dummies=True)), header, tmp_path)
    assert offsets[0] * 1e3 == pytest.approx(2.97, abs=0.2)
    assert abs(offsets[0]) * 1e3 > LIMIT_MV


@pytest.mark.parametrize("bad, fair", [(3, 8), (8, 3)])
def test_bench_prints_worst_pair(tmp_path, header, monkeypatch, capsys, bad, fair):
    slots = _every(ISLANDS)
    slots[bad] = (ONE_DIFFUSION, BAAB, False)
    slots[fair] = (ONE_DIFFUSION, ABBA, True)
    cell = _write(tmp_path / "cell", slots)
    pairs = placement.pair_fingers(placement.finger_spacings(cell))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(_netlist(tmp_path, pairs)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert placement.main(["--stress", str(cell)]) == 0
    out = capsys.readouterr().out
    assert f"worst pair: {bad}\n" in out
    figure = float(out.split("stress_offset_mv = ")[1].split()[0])
    assert figure == pytest.approx(8.89, abs=0.3)


def test_bench_needs_models(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "extracted.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert placement.main(["--stress", str(_write(tmp_path, _every(ISLANDS)))]) == 1
    assert "stress_offset_mv" not in capsys.readouterr().out


def test_bench_rejects_other_netlist(tmp_path, header, monkeypatch):
    cell = _write(tmp_path / "cell", _every(ISLANDS))
    pairs = placement.pair_fingers(placement.finger_spacings(cell))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(_netlist(tmp_path, pairs, drop=(2, "a"))))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert placement.main(["--stress", str(cell)]) == 1
