import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from vga import measure, ngspice

ROOT = Path(__file__).resolve().parent.parent
TARGET_FILE = ROOT / "bench" / "trim_target.spice"
STALE_LIMIT_DB = 0.2
SEARCH_TEMP = 27
SEARCH_VDD = 1.8
SEARCH_VICM = 0.45
END_SUPPLIES = (1.62, 1.98)
END_COMMON_MODES = (0.40, 0.45, 0.50)
RIPPLE_SPAN = 0.1
AMPLITUDE = 0.005
EDGE = 50e-9
SUPPLY_EDGE = 0.5e-6
CODES = range(8)

DECK = """trim {name}
.include {header}
.include {netlist}
.include {top}
.include {fixture}
.option num_threads=1
vdd vdd 0 dc {supply} pwl({vdd})
vddl vddl 0 dc {supply} pwl({vdd})
vdifference difference 0 dc {amplitude} pwl({difference})
vcommon common 0 dc {common} pwl({common_wave})
esignalp sigp common difference 0 0.5
esignaln sign common difference 0 -0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noopiter klu
{temperature}
alter vcontrol dc = -0.3
alter @vcontrol[pwl] = [ 0 -0.3 1 -0.3 ]
alter vtrim2 dc = {trim2}
alter vtrim1 dc = {trim1}
alter vtrim0 dc = {trim0}
alter @vtrim2[pwl] = [ {trim2_wave} ]
alter @vtrim1[pwl] = [ {trim1_wave} ]
alter @vtrim0[pwl] = [ {trim0_wave} ]
tran 0.1u {stop} 0 0.1u
let vin = v(difference)
let vout = v(outp) - v(outn)
wrdata {name}.txt vin vout
rusage everything
.endc
.end
"""


class Schedule:
    """Piecewise-linear waveforms of the supply, input and trim pins, and the times at which states are read.

    Every state holds the control at -300 mV (minimum gain)."""

    def __init__(self, supply, common, code=4):
        self.time = 0.0
        self.levels = {"vdd": supply, "common": common, "difference": AMPLITUDE, "code": code}
        self.waves = {name: [(0.0, value)] for name, value in self._pins().items()}
        self.samples = []
        self.ramps = {}

    def _pins(self):
        supply, code = self.levels["vdd"], self.levels["code"]
        bits = {f"trim{bit}": supply * ((code >> bit) & 1) for bit in (2, 1, 0)}
        return {"vdd": supply, "common": self.levels["common"], "difference": self.levels["difference"], **bits}

    def _move(self, duration=EDGE, **changes):
        before = self._pins()
        self.levels.update(changes)
        after = self._pins()
        for name, value in after.items():
            if value != before[name]:
                self.waves[name] += [(self.time, before[name]), (self.time + duration, value)]
        self.time += duration

    def hold(self, name, duration, **changes):
        """Change some levels, hold them for the duration and read the state at its end."""
        slow = any(changes.get(level, self.levels[level]) != self.levels[level] for level in ("vdd", "common"))
        self._move(SUPPLY_EDGE if slow else EDGE, **changes)
        self.time += duration
        self.samples.append((name, self.levels["code"], self.levels["vdd"], self.levels["common"],
                             self.levels["difference"], self.time - EDGE))

    def ramp(self, name, low, high, duration, settle):
        """Input from low to high at the present levels, after a settling hold at low."""
        self._move(difference=low)
        self.time += settle
        start = self.time
        self._move(duration, difference=high)
        self.ramps[name] = (start, self.time)

    def pwl(self, name):
        return " ".join(f"{time:.9g} {value:.9g}" for time, value in self.waves[name])


def target_db():
    text = TARGET_FILE.read_text()
    found = re.search(r"^\.param\s+trim_target_db\s*=\s*([-+0-9.eE]+)\s*(\$.*)?$", text, re.M)
    if not found:
        raise measure.MeasureError(f"{TARGET_FILE}: no trim_target_db")
    return float(found.group(1))


def search_schedule():
    """Every code under both small inputs at the tester's conditions."""
    schedule = Schedule(SEARCH_VDD, SEARCH_VICM)
    for code in CODES:
        schedule.hold(f"search{code}p", 2e-6 if code else 3e-6, code=code, difference=AMPLITUDE)
        schedule.hold(f"search{code}m", 0.8e-6, difference=-AMPLITUDE)
    return schedule


def check_schedule(supply, code):
    """Code 4 and the picked code at the run's supply and 0.45 V, with a ripple ramp each, then the picked code at the supply and input common-mode ends."""
    schedule = Schedule(supply, SEARCH_VICM)
    for name, setting in (("untrimmed", 4), ("trimmed", code)):
        if name == "trimmed" and code == 4:
            break
        schedule.hold(f"{name}p", 3e-6, code=setting, difference=AMPLITUDE)
        schedule.hold(f"{name}m", 0.8e-6, difference=-AMPLITUDE)
        schedule.ramp(name, -RIPPLE_SPAN - 0.01, RIPPLE_SPAN + 0.01, 10e-6, 1e-6)
    for end_supply in END_SUPPLIES:
        for common in END_COMMON_MODES:
            schedule.hold(f"end_{end_supply}_{common}p", 5e-6, code=code, vdd=end_supply, common=common,
                          difference=AMPLITUDE)
            schedule.hold(f"end_{end_supply}_{common}m", 0.8e-6, difference=-AMPLITUDE)
    return schedule


def simulate(folder, name, schedule, environment, temperature=None):
    pins = schedule.waves
    start = {pin: wave[0][1] for pin, wave in pins.items()}
    text = DECK.format(name=name, header=environment["SIGNOFF_HEADER"], netlist=environment["SIGNOFF_NETLIST"],
                       top=ROOT / "cells" / "vga.spice", fixture=ROOT / "bench" / "fixture.spice",
                       supply=start["vdd"], vdd=schedule.pwl("vdd"), amplitude=start["difference"],
                       difference=schedule.pwl("difference"), common=start["common"],
                       common_wave=schedule.pwl("common"),
                       temperature="" if temperature is None else f"option temp={temperature}",
                       trim2=start["trim2"], trim1=start["trim1"], trim0=start["trim0"],
                       trim2_wave=schedule.pwl("trim2"), trim1_wave=schedule.pwl("trim1"),
                       trim0_wave=schedule.pwl("trim0"), stop=f"{schedule.time + 0.1e-6:.9g}")
    ngspice.run(folder, name, text, timeout=600)
    return measure.read_table(folder / f"{name}.txt", ["time", "vin", "vout"])


def state_gains(schedule, table):
    """Gain in dB of every pair of states read under +amplitude and -amplitude, by the state name less its sign."""
    read = {name: (np.interp(when, table["time"], table["vin"]), np.interp(when, table["time"], table["vout"]))
            for name, *_, when in schedule.samples}
    gains = {}
    for name in read:
        if name.endswith("p"):
            stem = name[:-1]
            if stem + "m" not in read:
                raise measure.MeasureError(f"state {stem} is not read under both inputs")
            (vin_p, vout_p), (vin_m, vout_m) = read[name], read[stem + "m"]
            if vout_p <= vout_m:
                raise measure.MeasureError(f"state {stem}: the output does not follow the input")
            gains[stem] = float(20 * np.log10((vout_p - vout_m) / (vin_p - vin_m)))
    return gains


def ramp_ripple(schedule, table, name):
    """Ripple of the incremental gain in dB over the named input ramp."""
    start, stop = schedule.ramps[name]
    inside = (table["time"] >= start) & (table["time"] <= stop)
    return measure.ramp_ripple_db(table["vin"][inside], table["vout"][inside], RIPPLE_SPAN)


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

        search = search_schedule()
        found = state_gains(search, simulate(folder, "search", search, environment, SEARCH_TEMP))
        gains = {int(stem[len("search"):]): gain for stem, gain in found.items()}
        if sorted(gains) != list(CODES):
            raise measure.MeasureError(f"search gave codes {sorted(gains)}")
        code = measure.pick_code(gains, target)
        if corner == "tt":
            stale = abs(gains[4] - target)
            print(f"target_check_db = {stale:.6g}")
            if stale > STALE_LIMIT_DB:
                raise measure.MeasureError(f"trim target {target} dB is {stale:.3f} dB off the tt code-4 gain {gains[4]:.3f} dB")

        check = check_schedule(supply, code)
        table = simulate(folder, "check", check, environment)
        checked = state_gains(check, table)
        before = checked["untrimmed"]
        after = checked.get("trimmed", before)
        ripple_before = ramp_ripple(check, table, "untrimmed")
        ripple_after = ramp_ripple(check, table, "trimmed") if code != 4 else ripple_before
        ends = {stem: gain for stem, gain in checked.items() if stem.startswith("end_")}
        if len(ends) != len(END_SUPPLIES) * len(END_COMMON_MODES):
            raise measure.MeasureError(f"{len(ends)} supply and input common-mode ends in place of 6")
    except (measure.MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for code_at, gain in sorted(gains.items()):
        print(f"search code {code_at}: {gain:.4f} dB")
    print(f"trim_code = {code}")
    print(f"target_db = {target:.6g}")
    print(f"min_gain_untrimmed_db = {before:.6g}")
    print(f"min_gain_err_untrimmed_db = {abs(before - target):.6g}")
    print(f"ripple_untrimmed_db = {ripple_before:.6g}")
    print(f"min_gain_db = {after:.6g}")
    print(f"min_gain_err_db = {abs(after - target):.6g}")
    print(f"ripple_db = {ripple_after:.6g}")
    for stem, gain in sorted(ends.items()):
        _, end_supply, common = stem.split("_")
        print(f"end at {end_supply} V, input {common} V: minimum gain {gain:.4f} dB, {gain - target:+.4f} dB from target")
    worst = max(ends, key=lambda stem: abs(ends[stem] - target))
    print(f"worst end: {worst}")
    print(f"min_gain_err_ends_db = {abs(ends[worst] - target):.6g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU time (seconds) {used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
