from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def _subckt(path, name):
    lines, inside = [], False
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
            continue
        if line.lower().startswith(".subckt") and line.split()[1] == name:
            inside = True
        elif line.lower().startswith(".ends"):
            inside = False
        if inside:
            lines.append(line)
    return lines


def test_cmfb_bench_copies_the_top_cell():
    # The cmfb bench holds its own copy of the top cell with the loop opened at pcm.
    top = _subckt(ROOT / "cells" / "vga.spice", "vga")
    bench = _subckt(ROOT / "bench" / "cmfb.sp", "vga")
    assert top, "no top cell found"
    opened = [line.replace("pcmdrive", "pcm") for line in bench
              if not line.split()[0] in ("vprobe", "iprobe")]
    assert sorted(" ".join(line.split()) for line in opened) == sorted(" ".join(line.split()) for line in top)
    assert any(line.split()[0] == "vprobe" for line in bench)


def _mirrored(lines):
    # Swap dp with dn and the clamp's p and n names, keep every other word
    swap = {"dp": "dn", "dn": "dp"}
    out = []
    for line in lines:
        words = line.split()
        name = words[0]
        if name.startswith("xclp"):
            name = "xcln" + name[4:]
        elif name.startswith("xcln"):
            name = "xclp" + name[4:]
        out.append(" ".join([name] + [swap.get(word, word) for word in words[1:]]))
    return sorted(out)


def _drain_devices(lines):
    return [line for line in lines[1:] if {"dp", "dn"} & set(line.split()[1:])]


def test_drain_clamp_is_symmetric():
    # Any difference between the dp and dn sides of the clamp turns a common-mode signal differential.
    devices = _drain_devices(_subckt(ROOT / "cells" / "vga_cmfb.spice", "vga_cmfb"))
    assert len(devices) == 4
    assert _mirrored(devices) == sorted(devices)


def test_drain_clamp_check_sees_a_wider_device():
    devices = _drain_devices(_subckt(ROOT / "cells" / "vga_cmfb.spice", "vga_cmfb"))
    widened = [line.replace(" w=", " w=2", 1) if line.startswith("xclpa") else line for line in devices]
    assert _mirrored(widened) != sorted(widened)


def test_dmid_joins_core_and_cmfb_in_every_copy_of_the_top_cell():
    for path in (ROOT / "cells" / "vga.spice", ROOT / "bench" / "cmfb.sp"):
        lines = _subckt(path, "vga")
        core = next(line.split() for line in lines if line.split()[-1] == "vga_core")
        cmfb = next(line.split() for line in lines if line.split()[-1] == "vga_cmfb")
        assert core[-2] == "dmid", path
        assert cmfb[-4:-1] == ["dp", "dn", "dmid"], path
