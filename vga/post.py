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
SWEEP_TONE = 1e6
SWEEP_START = 2e-6
SWEEP_PITCH = 2e-6
SWEEP_STEPS = 121
BURST_PEAK = 0.5
BURST_THRESHOLD = 0.01
INPUT_CM_CENTRE = 0.45


def _folder():
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) if folder else Path.cwd()


def _say(name, value):
    print(f"{name} = {value:.6g}")


def gain(folder):
    sweep = measure.read_table(folder / "gain_sweep.txt", ["time", "vin", "vout", "cm_mv", "control"])
    spot = measure.read_table(folder / "gain_ac.txt", ["vc", "gain_db"])
    codes = measure.read_table(folder / "gain_codes.txt", ["code", "search_db", "min_gain_db"])
    arguments = (SWEEP_TONE, SWEEP_START, SWEEP_STEPS, SWEEP_PITCH)
    incremental = measure.tone_gain(sweep["time"], sweep["vin"], sweep["vout"], *arguments)
    control = measure.period_means(sweep["time"], sweep["control"], *arguments)
    common_mode = measure.period_means(sweep["time"], sweep["cm_mv"], *arguments)
    agreement = measure.worst_difference(control, incremental, spot["vc"], spot["gain_db"])
    if agreement > AGREEMENT_DB:
        raise measure.MeasureError(f"tone sweep and 1 MHz AC differ by {agreement:.3f} dB")
    sweep_range = measure.gain_range(spot["gain_db"])
    if sorted(int(code) for code in codes["code"]) != list(range(8)):
        raise measure.MeasureError(f"trim codes {list(codes['code'])} in place of 0 to 7")
    search = {int(code): gain for code, gain in zip(codes["code"], codes["search_db"])}
    code = measure.pick_code(search, trim.target_db())
    maximum = max(zip(spot["vc"], spot["gain_db"]))[1]
    trimmed_range = float(maximum - codes["min_gain_db"][list(codes["code"]).index(code)])
    _say("ac_tone_difference_db", agreement)
    _say("range_code4_db", sweep_range)
    _say("range_trimmed_db", trimmed_range)
    _say("trimmed_code", code)
    _say("range_db", min(sweep_range, trimmed_range))
    _say("monotonic", measure.monotonic(control, incremental))
    _say("cm_err_mv", float(abs(common_mode).max()))
    span, slope = measure.control_law(control, incremental, full_scale=0.3)
    _say("control_span_mv", span)
    _say("peak_slope_db_per_v", slope)
    top, bottom = measure.end_change(control, incremental, 0.02, full_scale=0.3)
    _say("end_change_max_gain_db", top)
    _say("end_change_min_gain_db", bottom)


def bw(folder):
    response = measure.read_table(folder / "bw_response.txt", ["frequency", "gain_db"])
    _say("max_gain_db", response["gain_db"][0])
    _say("bw_mhz", measure.f3db(response["frequency"], response["gain_db"]) / 1e6)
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
    record = measure.read_table(folder / "ripple.txt", ["vin", "vout"])
    _say("ripple_db", measure.ripple_db(record["vin"], record["vout"], trim.RIPPLE_SPAN))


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
    benches = {"gain": gain, "bw": bw, "chain": chain, "chain_overload": chain_overload, "hd3": hd3, "ripple": ripple, "startup": startup, "noise": noise}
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
