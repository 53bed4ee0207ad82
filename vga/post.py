import os
import sys
from pathlib import Path

import numpy as np

from vga import measure, trim

HD3_FREQUENCY = 10e6
HD3_PERIODS = 4
AGREEMENT_DB = 0.05
BIAS_ON_CURRENT = 1e-6
NOISE_BAND = 0.2e6
SWEEP_LEVELS = np.round(0.3 - 0.005 * np.arange(121), 6)
ENDS_LEVELS = np.round(0.6 - 0.005 * np.arange(241), 6)
CONTROL_END = 0.3
STATE_LARGE = 0.05
MARGIN_TERMS = ["source", "top", "topb", "bottom", "bottomb", "router", "load", "sink", "cmfb",
                *(f"tail{k}" for k in range(12))]
BURST_PEAK = 0.5
BURST_THRESHOLD = 0.01
INPUT_CM_CENTRE = 0.45


def _folder():
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) if folder else Path.cwd()


def _say(name, value):
    print(f"{name} = {value:.6g}")


def _states(folder):
    """Rows of gain_states.txt: name, trim code, DC input and the time at which each state is read."""
    path = folder / "gain_states.txt"
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise measure.MeasureError(f"{path}: {error.strerror}") from error
    if lines[0].split() != ["name", "code", "input", "time"]:
        raise measure.MeasureError(f"{path}: no header")
    states = []
    for line in filter(str.strip, lines[1:]):
        words = line.split()
        try:
            states.append((words[0], int(float(words[1])), float(words[2]), float(words[3])))
        except (IndexError, ValueError):
            raise measure.MeasureError(f"{path}: unparsed line {line!r}") from None
    return states


def _code_gains(states, prefix, time, vin, vout):
    """Gain in dB at each trim code from the states read under both small inputs."""
    readings = {}
    for name, code, level, when in states:
        if name.startswith(prefix) and name[len(prefix):].isdigit() and abs(level) < STATE_LARGE:
            readings.setdefault(code, {})[level > 0] = (np.interp(when, time, vin), np.interp(when, time, vout))
    gains = {}
    for code, pair in readings.items():
        if set(pair) != {True, False}:
            raise measure.MeasureError(f"code {code} is not read under both inputs")
        rise = pair[True][1] - pair[False][1]
        if rise <= 0:
            raise measure.MeasureError(f"code {code}: the output does not follow the input")
        gains[code] = float(20 * np.log10(rise / (pair[True][0] - pair[False][0])))
    return gains


def law(folder):
    """Control levels and the quasi-static gain in dB at each, from a gain bench run."""
    sweep = measure.read_table(folder / "gain_sweep.txt", ["time", "vin", "vout", "cm_mv", "control"])
    ends = [when for name, _, _, when in _states(folder) if name == "sweep_end"]
    if len(ends) != 1:
        raise measure.MeasureError("gain_states.txt has no single sweep_end")
    inside = sweep["time"] <= ends[0]
    table = {name: values[inside] for name, values in sweep.items()}
    gains, down, up = measure.sweep_gain(table["time"], table["control"], table["vin"], table["vout"], SWEEP_LEVELS)
    common_mode = (np.interp(down, table["time"], table["cm_mv"]) + np.interp(up, table["time"], table["cm_mv"])) / 2
    return SWEEP_LEVELS, gains, common_mode


def gain(folder):
    control, incremental, common_mode = law(folder)
    states = _states(folder)
    sweep = measure.read_table(folder / "gain_sweep.txt", ["time", "vin", "vout"])
    spot = measure.read_table(folder / "gain_ac.txt", ["vc", "gain_db"])
    agreement = measure.worst_difference(control, incremental, spot["vc"], spot["gain_db"])
    if agreement > AGREEMENT_DB:
        raise measure.MeasureError(f"quasi-static sweep and 1 MHz AC differ by {agreement:.3f} dB")
    _say("ac_sweep_difference_db", agreement)
    code4_range = measure.gain_range(spot["gain_db"])
    _say("range_code4_db", code4_range)

    # Trimmed range, in the runs that hold the trim search
    if any(name.startswith("search") for name, *_ in states):
        search_table = measure.read_table(folder / "gain_search.txt", ["time", "vin", "vout"])
        search = _code_gains(states, "search", search_table["time"], search_table["vin"], search_table["vout"])
        run_codes = _code_gains(states, "state", sweep["time"], sweep["vin"], sweep["vout"])
        for found in (search, run_codes):
            if sorted(found) != list(range(8)):
                raise measure.MeasureError(f"trim codes {sorted(found)} in place of 0 to 7")
        low_end = min(zip(spot["vc"], spot["gain_db"]))[1]
        if abs(run_codes[4] - low_end) > AGREEMENT_DB:
            raise measure.MeasureError(f"code-4 state and 1 MHz AC differ by {abs(run_codes[4] - low_end):.3f} dB")
        code = measure.pick_code(search, trim.target_db())
        maximum = max(zip(spot["vc"], spot["gain_db"]))[1]
        trimmed_range = float(maximum - run_codes[code])
        _say("range_trimmed_db", trimmed_range)
        _say("trimmed_code", code)
        _say("range_db", min(code4_range, trimmed_range))

    _say("monotonic", measure.monotonic(control, incremental))
    _say("cm_err_mv", float(abs(common_mode).max()))
    span, slope = measure.control_law(control, incremental, full_scale=0.3)
    _say("control_span_mv", span)
    _say("peak_slope_db_per_v", slope)
    top, bottom = measure.end_change(control, incremental, 0.02, full_scale=0.3)
    _say("end_change_max_gain_db", top)
    _say("end_change_min_gain_db", bottom)

    # Headroom at the large-input states
    terms = measure.read_table(folder / "gain_margins.txt", ["time", *MARGIN_TERMS])
    cases = [when for name, _, level, when in states if name.startswith("state") and abs(level) >= STATE_LARGE]
    if len(cases) != 4:
        raise measure.MeasureError(f"{len(cases)} headroom cases in place of 4")
    smallest = min((float(np.interp(when, terms["time"], terms[term])), term) for when in cases for term in MARGIN_TERMS)
    print(f"smallest headroom term: {smallest[1]}")
    _say("margin_mv", 1000 * smallest[0])


def ends(folder):
    table = measure.read_table(folder / "ends_sweep.txt", ["time", "vin", "vout", "control"])
    gains, _, _ = measure.sweep_gain(table["time"], table["control"], table["vin"], table["vout"], ENDS_LEVELS)
    top, bottom = measure.beyond_ends(ENDS_LEVELS, gains, CONTROL_END, ENDS_LEVELS.max())
    _say("beyond_max_gain_db", top)
    _say("beyond_min_gain_db", bottom)
    _say("beyond_ends_db", max(top, bottom))
    _say("monotonic_wide", measure.monotonic(ENDS_LEVELS, gains))
    _say("max_gain_db", float(gains[np.isclose(ENDS_LEVELS, CONTROL_END)][0]))
    _say("min_gain_db", float(gains[np.isclose(ENDS_LEVELS, -CONTROL_END)][0]))


def bw(folder):
    response = measure.read_table(folder / "bw_response.txt", ["frequency", "gain_db"])
    _say("max_gain_db", response["gain_db"][0])
    _say("bw_mhz", measure.f3db(response["frequency"], response["gain_db"]) / 1e6)
    if os.environ.get("SIGNOFF_DETAIL", "1") != "0":
        low = measure.read_table(folder / "bw_min_response.txt", ["frequency", "gain_db"])
        _say("min_gain_bw_mhz", measure.f3db(low["frequency"], low["gain_db"]) / 1e6)


def chain(folder):
    ends = {}
    for end in ("max", "min"):
        ends[end] = measure.read_table(folder / f"chain_{end}_response.txt", ["frequency", "first_db", "chain_db"])
    top, bottom = ends["max"], ends["min"]
    if top["frequency"][0] != bottom["frequency"][0]:
        raise measure.MeasureError("the two gain ends start at different frequencies")
    _say("max_gain_db", top["chain_db"][0])
    _say("min_gain_db", bottom["chain_db"][0])
    _say("range_db", top["chain_db"][0] - bottom["chain_db"][0])
    _say("bw_mhz", measure.f3db(top["frequency"], top["chain_db"]) / 1e6)
    _say("first_bw_mhz", measure.f3db(top["frequency"], top["first_db"]) / 1e6)
    _say("second_bw_mhz", measure.f3db(top["frequency"], top["chain_db"] - top["first_db"]) / 1e6)


def chain_overload(folder):
    record = measure.read_table(folder / "chain_overload.txt", ["time", "burst_in", "input_cm", "chain_p", "chain_n"])
    time = record["time"]
    start, end = measure.burst_window(time, record["burst_in"], BURST_THRESHOLD)
    peak = float(abs(record["burst_in"]).max())
    if abs(peak / BURST_PEAK - 1) > 0.05:
        raise measure.MeasureError(f"burst peak {peak:.3g} V in place of {BURST_PEAK} V")
    before = np.nonzero(time < start)[0]
    if before.size < 2:
        raise measure.MeasureError("no settled record before the burst")
    input_cm = record["input_cm"]
    _say("input_cm_low_v", input_cm.min())
    _say("input_cm_high_v", input_cm.max())
    _say("input_cm_excursion_mv", 1000 * float(abs(input_cm - INPUT_CM_CENTRE).max()))
    recovery = max(measure.recovery_time(time, record[side], float(np.median(record[side][before])), end)
                   for side in ("chain_p", "chain_n"))
    if recovery == float("inf"):
        # An output still away at the end of the record is reported at the record's length, as a lower bound.
        print("note: the chain output did not recover within the record")
        recovery = time[-1] - end
    _say("recovery_us", recovery * 1e6)


def hd3(folder):
    for end in ("max_gain", "min_gain"):
        record = measure.read_table(folder / f"hd3_{end}.txt", ["time", "vout"])
        _say(f"{end}_dbc", measure.hd3_dbc(record["time"], record["vout"], HD3_FREQUENCY, HD3_PERIODS))


def ripple(folder):
    record = measure.read_table(folder / "ripple.txt", ["time", "vin", "vout"])
    _say("ripple_db", measure.ramp_ripple_db(record["vin"], record["vout"], trim.RIPPLE_SPAN))


def startup(folder):
    ramp = float(os.environ.get("SIGNOFF_RAMP_US", "nan")) * 1e-6
    if not ramp > 0:
        raise measure.MeasureError("SIGNOFF_RAMP_US is not set")
    record = measure.read_table(folder / "startup.txt", ["time", "reference", "branch"])
    reference = record["reference"][-1]
    settle = measure.settle_time(record["time"], record["reference"], ramp)
    if reference < BIAS_ON_CURRENT or settle == float("inf"):
        # A bias that never settles is reported at the length of the record, as a lower bound.
        print("note: the bias reference did not settle within the record")
        settle = record["time"][-1] - ramp
    _say("settle_us", settle * 1e6)
    _say("reference_ua", reference * 1e6)
    _say("startup_share_pct", 100 * record["branch"][-1] / max(reference, BIAS_ON_CURRENT))


def noise(folder):
    contributions = measure.noise_contributions(folder / "noise_contributions.txt", NOISE_BAND)
    ranked = sorted(contributions.items(), key=lambda item: -item[1])[:10]
    print("largest input-referred contributions at 10 MHz, nV/rtHz:")
    for name, density in ranked:
        print(f"  {density * 1e9:7.3f}  {name}")


def main(argv):
    benches = {"gain": gain, "ends": ends, "bw": bw, "chain": chain, "chain_overload": chain_overload, "hd3": hd3, "ripple": ripple, "startup": startup, "noise": noise}
    if len(argv) != 1 or argv[0] not in benches:
        print(f"usage: python3 -m vga.post {{{','.join(benches)}}}", file=sys.stderr)
        return 2
    try:
        benches[argv[0]](_folder())
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
