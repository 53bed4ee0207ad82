#!/usr/bin/env python3
import hashlib
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH_DIR = ROOT / "bench" / "blocks"
OUT_DIR = ROOT / "build" / "crossings"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A" / "libs.tech" / "combined"
MAX_RUNS = 3

BLOCKS = ["vga_bias", "vga_spacing", "vga_router", "vga_ladder", "vga_outbuf", "vga_cmfb"]

# CROSSINGS
# In this kit's ngspice, process sf gives fast NMOS with slow PMOS and fs the reverse,
# so the first two are named by what the devices do.
CROSSINGS = {
    "nfast_pslow_cold": {"process": "sf", "temp": -40, "vdd": 1.62},
    "pfast_nslow_hot": {"process": "fs", "temp": 85, "vdd": 1.62},
    "ss_rc_low_cold": {"process": "ss", "temp": -40, "vdd": 1.62, "res": "low", "cap": "low"},
    "ff_rc_high_hot": {"process": "ff", "temp": 85, "vdd": 1.98, "res": "high", "cap": "high"},
}

# FIGURES EACH BENCH MUST PRINT
REQUIRED = {
    "vga_bias": ["settle_us", "iref_ua", "itail_ua", "ispace_ua", "pload_ua", "nload_ua", "startup_share"],
    "vga_spacing": ["is_ua", "dvgs_over_w"] + [f"ratio_{code}" for code in range(8)],
    "vga_router": ["il_min_gain_ua", "il_ratio", "residual_pct", "margin_pair", "margin_top", "margin_bottom",
                   "beyond_min_gain_pct", "beyond_max_gain_pct", "off_min_gain_pct", "off_max_gain_pct",
                   "margin_tail", "margin_turn"],
    "vga_ladder": ["v_s", "a_f", "margin_cs", "margin_top", "vgs_n", "margin_tail", "margin_bottom"],
    "vga_outbuf": ["vgs_o", "isink_ua", "sink_margin_mv", "a_o"],
    "vga_cmfb": ["cm_err_mv", "cm_settle_us", "load_margin_mv", "dc_gain_db", "pm_deg", "ugf_mhz"],
}

# Sections that must appear, so that a bench that lost its common-mode sweep fails here.
REQUIRED_SECTIONS = {
    "vga_bias": ["* supply ramp 1 us", "* supply ramp 1000 us"],
    "vga_router": ["* vc_cm = 0.30", "* vc_cm = 0.55"],
    "vga_ladder": ["* input 0.50 V", "* input 0.40 V"],
}

ERROR_PATTERNS = [
    re.compile(pattern, re.IGNORECASE)
    for pattern in (
        r"\berror\b",
        r"failed!",
        r"not available",
        r"simulation\(s\) aborted",
        r"timestep too small",
        r"singular matrix",
        r"can't find",
        r"unknown (subckt|model|device)",
    )
]
NOTE_PATTERN = re.compile(r"warning|gmin|source stepping|transient op", re.IGNORECASE)
FIGURE_PATTERN = re.compile(r"^([A-Za-z_][\w()\[\].,@]*) = (\S+)$")
TEMP_PATTERN = re.compile(r"Doing analysis at TEMP = (-?[\d.]+)")


def corner_text(crossing):
    process, temp, vdd = crossing["process"], crossing["temp"], crossing["vdd"]
    if "res" not in crossing:
        library = COMBINED / "sky130.lib.spice"
        require(library)
        return f".lib {library} {process}\n.temp {temp}\n.param vdd={vdd}\n"

    # Every process section of the .lib carries nominal res and cap, so the header is built
    # from the pieces, in the order of a sign-off run header.
    res, cap = crossing["res"], crossing["cap"]
    rescap = f"res_{res}__cap_{cap}"
    pieces = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{res}.spice",
        f"continuous/parameters_cap_{cap}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    lines = [
        f"* {process}, {vdd} V, {temp} C, res {res}, cap {cap}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    for piece in pieces:
        path = COMBINED / piece
        require(path)
        lines.append(f".include {path}")
    lines += [".option seed=1", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def require(path):
    if not path.is_file():
        raise SystemExit(f"missing PDK file {path}")


def describe(crossing):
    text = f"{crossing['process']}, {crossing['temp']} C, {crossing['vdd']} V"
    if "res" in crossing:
        text += f", res {crossing['res']}, cap {crossing['cap']}"
    return text


def run(name, block):
    crossing = CROSSINGS[name]
    folder = OUT_DIR / name / block
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "corner.spice").write_text(corner_text(crossing))
    (folder / ".spiceinit").write_text("set num_threads=1\n")

    deck = os.path.relpath(BENCH_DIR / f"{block}.sp", folder)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        completed = subprocess.run(
            ["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=environment
        )
    return check(name, block, folder / "run.log", completed.returncode)


def check(name, block, log_path, returncode):
    problems, notes, sections = [], [], [("", [])]
    temperatures = set()
    for line in log_path.read_text(errors="replace").splitlines():
        text = line.strip()
        if any(pattern.search(text) for pattern in ERROR_PATTERNS):
            problems.append(text)
            continue
        match = TEMP_PATTERN.search(text)
        if match:
            temperatures.add(float(match.group(1)))
            continue
        if NOTE_PATTERN.search(text):
            notes.append(text)
            continue
        if text.startswith("* "):
            sections.append((text, []))
            continue
        match = FIGURE_PATTERN.match(text)
        if match:
            figure, value = match.groups()
            if "nan" in value.lower() or "inf" in value.lower():
                problems.append(f"{figure} = {value}")
            sections[-1][1].append((figure, value))

    if returncode != 0:
        problems.append(f"ngspice exit code {returncode}")

    # A deck that picked up another corner file would run at another temperature.
    expected = float(CROSSINGS[name]["temp"])
    if temperatures != {expected}:
        problems.append(f"analysis temperatures {sorted(temperatures)}, expected {expected}")

    printed = {figure for _, figures in sections for figure, _ in figures}
    for figure in REQUIRED[block]:
        if figure not in printed:
            problems.append(f"figure {figure} not printed")
    headers = [header for header, _ in sections]
    for section in REQUIRED_SECTIONS.get(block, []):
        if not any(header.startswith(section) for header in headers):
            problems.append(f"section '{section}' missing")

    return {"crossing": name, "block": block, "problems": problems, "notes": notes, "sections": sections}


def sources():
    paths = sorted((ROOT / "cells").glob("*.spice")) + sorted(BENCH_DIR.glob("*.sp"))
    return {path.relative_to(ROOT).as_posix(): hashlib.sha256(path.read_bytes()).hexdigest()[:12] for path in paths}


def format_value(value):
    try:
        return f"{float(value):.4g}"
    except ValueError:
        return value


def summary(results, before, after):
    lines = ["Sources"]
    for path, digest in before.items():
        changed = "" if after.get(path) == digest else ", changed during the run"
        lines.append(f"  {path} {digest}{changed}")
    lines.append("")
    for name, crossing in CROSSINGS.items():
        lines.append(f"{name} ({describe(crossing)})")
        for result in (result for result in results if result["crossing"] == name):
            status = "FAILED" if result["problems"] else "ok"
            lines.append(f"  {result['block']}: {status}")
            for problem in result["problems"]:
                lines.append(f"    error: {problem}")
            if result["notes"]:
                lines.append(f"    {len(result['notes'])} solver notes or warnings, first: {result['notes'][0]}")
            for header, figures in result["sections"]:
                if not figures:
                    continue
                if header:
                    lines.append(f"    {header[2:]}")
                pairs = [f"{figure} {format_value(value)}" for figure, value in figures]
                for start in range(0, len(pairs), 6):
                    lines.append("      " + ", ".join(pairs[start:start + 6]))
        lines.append("")
    return "\n".join(lines)


def main():
    if shutil.which("ngspice") is None:
        raise SystemExit("ngspice not found")
    for crossing in CROSSINGS.values():
        corner_text(crossing)

    OUT_DIR.mkdir(parents=True, exist_ok=True)
    before = sources()
    jobs = [(name, block) for name in CROSSINGS for block in BLOCKS]
    with ThreadPoolExecutor(max_workers=MAX_RUNS) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))
    after = sources()

    (OUT_DIR / "summary.txt").write_text(summary(results, before, after))
    failed = [result for result in results if result["problems"]]
    for result in results:
        status = "FAILED" if result["problems"] else "ok"
        print(f"{result['crossing']}/{result['block']}: {status}")

    # Cells are edited while benches run, and a run that mixes two versions of a cell proves nothing.
    if before != after:
        print("cells or benches changed during the run")
        failed.append(None)
    print(f"summary: {OUT_DIR / 'summary.txt'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
