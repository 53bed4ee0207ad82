import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from vga import measure, ngspice

ROOT = Path(__file__).resolve().parent.parent
TARGET_FILE = ROOT / "bench" / "trim_target.spice"
STALE_LIMIT_DB = 0.2
SEARCH_TEMP = 27
SEARCH_VDD = 1.8
RIPPLE_SPAN = 0.1
CODES = range(8)

DECK = """trim {name}
.include {header}
.include {netlist}
.include {top}
.include {fixture}
.option num_threads=1
vdd vdd 0 {{vdd}}
vddl vddl 0 {{vdd}}
vdifference difference 0 dc 0 ac 1
vcommon common 0 0.45
esignalp sigp common difference 0 0.5
esignaln sign common difference 0 -0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter vcontrol dc = -0.3
{body}
.endc
.end
"""

SEARCH = """option temp={temp}
alter vdd dc = {vdd}
alter vddl dc = {vdd}
foreach code {codes}
  let b2 = floor($code/4)
  let b1 = floor(($code - 4*b2)/2)
  let b0 = $code - 4*b2 - 2*b1
  alter vtrim2 dc = {vdd}*b2
  alter vtrim1 dc = {vdd}*b1
  alter vtrim0 dc = {vdd}*b0
  ac lin 1 1e6 1e6
  let gain = db(v(outp) - v(outn))
  echo "search $code $&gain"
end
"""

CHECK = """alter vtrim2 dc = {b2}
alter vtrim1 dc = {b1}
alter vtrim0 dc = {b0}
ac lin 1 1e6 1e6
let gain = db(v(outp) - v(outn))
echo "trimmed $&gain"
dc vdifference -0.1 0.1 0.005
let vin = v(difference)
let vout = v(outp) - v(outn)
wrdata ripple.txt vin vout
"""


def target_db():
    text = TARGET_FILE.read_text()
    found = re.search(r"^\.param\s+trim_target_db\s*=\s*([-+0-9.eE]+)\s*(\$.*)?$", text, re.M)
    if not found:
        raise measure.MeasureError(f"{TARGET_FILE}: no trim_target_db")
    return float(found.group(1))


def simulate(folder, name, body, environment):
    text = DECK.format(name=name, header=environment["SIGNOFF_HEADER"], netlist=environment["SIGNOFF_NETLIST"],
                       top=ROOT / "cells" / "vga.spice", fixture=ROOT / "bench" / "fixture.spice", body=body)
    return ngspice.run(folder, name, text, timeout=600)


def main():
    environment = os.environ
    try:
        folder = Path(environment["SIGNOFF_DIR"])
        supply = float(environment["SIGNOFF_VDD"])
        corner = environment["SIGNOFF_CORNER"]
    except KeyError as missing:
        print(f"error: {missing} is not set", file=sys.stderr)
        return 2
    try:
        target = target_db()

        codes = " ".join(str(code) for code in CODES)
        found = simulate(folder, "search", SEARCH.format(temp=SEARCH_TEMP, codes=codes, vdd=SEARCH_VDD), environment)
        gains = {int(code): gain for code, gain in ngspice.tagged(found, "search", 2)}
        if sorted(gains) != list(CODES):
            raise measure.MeasureError(f"search gave codes {sorted(gains)}")
        code = measure.pick_code(gains, target)
        if corner == "tt":
            stale = abs(gains[4] - target)
            print(f"target_check_db = {stale:.6g}")
            if stale > STALE_LIMIT_DB:
                raise measure.MeasureError(f"trim target {target} dB is {stale:.3f} dB off the tt code-4 gain {gains[4]:.3f} dB")

        before, ripple_before = check(folder, 4, supply, environment)
        after, ripple_after = (before, ripple_before) if code == 4 else check(folder, code, supply, environment)
    except (measure.MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"trim_code = {code}")
    print(f"target_db = {target:.6g}")
    print(f"min_gain_untrimmed_db = {before:.6g}")
    print(f"min_gain_err_untrimmed_db = {abs(before - target):.6g}")
    print(f"ripple_untrimmed_db = {ripple_before:.6g}")
    print(f"min_gain_db = {after:.6g}")
    print(f"min_gain_err_db = {abs(after - target):.6g}")
    print(f"ripple_db = {ripple_after:.6g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU time (seconds) {used.ru_utime + used.ru_stime:.1f}")
    return 0


def check(folder, code, supply, environment):
    """Minimum gain and ripple at one code and the run's temperature."""
    bits = [supply * ((code >> shift) & 1) for shift in (2, 1, 0)]
    text = simulate(folder, f"code{code}", CHECK.format(b2=bits[0], b1=bits[1], b0=bits[2]), environment)
    gains = ngspice.tagged(text, "trimmed", 1)
    if len(gains) != 1:
        raise measure.MeasureError(f"minimum gain missing from the code {code} run")
    table = measure.read_table(folder / "ripple.txt", ["vin", "vout"])
    return gains[0][0], measure.ripple_db(table["vin"], table["vout"], RIPPLE_SPAN)


if __name__ == "__main__":
    sys.exit(main())
