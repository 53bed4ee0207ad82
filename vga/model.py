import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from vga import measure, ngspice

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "vga.va"
CONTROL_POINTS = (-0.3, -0.15, 0.0, 0.15, 0.3)
PAIRS = 12
PAIR_SWEEP = 0.5
LAW_SWEEP = 0.36
SPOT_FREQUENCY = 1e6
FLAT_FREQUENCY = 1e5
PAIR_FIT_TOLERANCE = 0.02
LAW_FIT_TOLERANCE = 0.02
NODE_TOLERANCE = 0.05
DRAIN_STEP = 0.01

TAPS_A = " ".join(f"ta{k}" for k in range(PAIRS))
TAPS_B = " ".join(f"tb{k}" for k in range(PAIRS))

PREAMBLE = """model {name}
.include {header}
.include {netlist}
.option num_threads=1
vdd vdd 0 {{vdd}}
"""

# Bias, spacing reference at code 4, router and both ladders. Zero-volt sources
# read I_L at the four ladder ends and I_S at the router tail.
INPUTS = PREAMBLE + f"""xbias vdd 0 itail ispace pbias nbias vga_bias
ritail itail 0 30k
vtrim2 trim2 0 {{{{vdd}}}}
vtrim1 trim1 0 0
vtrim0 trim0 0 0
xspacing vdd 0 ispace trim2 trim1 trim0 rsout vga_spacing
vrs rsout rs 0
vcontrol control 0 dc 0 pwl(0 {LAW_SWEEP} 10u {LAW_SWEEP} {{ramp_end}} -{LAW_SWEEP})
ecp vcp common control 0 0.5
ecn vcn common control 0 -0.5
vcommon common 0 0.45
xrouter vdd 0 vcp vcn rs hao hbo lao lbo vga_router
vha hao ta0 0
vhb hbo tb0 0
vla ta11 lao 0
vlb tb11 lbo 0
vinp inp 0 dc 0.45 ac 0.5
vinn inn 0 dc 0.45 ac -0.5
xladdera vdd 0 inp pbias {TAPS_A} vga_ladder
xladderb vdd 0 inn pbias {TAPS_B} vga_ladder

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 {SPOT_FREQUENCY:g} {SPOT_FREQUENCY:g}
let follower = abs(v(ta5) + v(ta6) - v(tb5) - v(tb6))/2
echo "follower $&follower"
op
let source = (v(ta5) + v(ta6) + v(tb5) + v(tb6))/4
echo "source $&source"
tran 1u {{ramp_end}} 0 1u
let vc = v(vcp) - v(vcn)
let spacing_current = i(vrs)
let top = (i(vha) + i(vhb))/2
let bottom = (i(vla) + i(vlb))/2
let drop = (v(ta0) - v(ta11) + v(tb0) - v(tb11))/2
wrdata law.txt vc spacing_current top bottom drop
.endc
.end
"""

CORE = f"""xbias vdd 0 itail ispace pbias nbias vga_bias
ritail_spacing ispace 0 30k
vtapa tapa 0 {{source}}
vtapb tapb 0 {{source}}
vdrive drive 0 dc 0 pwl(0 -{PAIR_SWEEP} {{ramp_end}} {PAIR_SWEEP})
btapa ta0 tapa v = v(drive)/2
btapb tb0 tapb v = -v(drive)/2
{{taps}}
xcore vdd 0 {TAPS_A} {TAPS_B} dp dn itail pcm dmid vga_core
"""

# Core with its output followers and CMFB, taps held at the follower source
# level: the transfer from a differential drain current to the output.
OUTPUT = PREAMBLE + CORE + """xoutbuf vdd 0 dp dn outp outn nbias vga_outbuf
xcmfb vdd 0 outp outn vref nbias pcm dp dn dmid vga_cmfb
vref vref 0 0.45
idp 0 dp dc 0 ac 0.5
idn 0 dn dc 0 ac -0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let drain = (v(dp) + v(dn))/2
let gate = v(pcm)
echo "drain $&drain"
echo "gate $&gate"
ac dec 20 {flat:g} 2e9
let impedance = abs(v(dp) - v(dn))
let follower = abs(v(outp) - v(outn))/impedance
wrdata transfer.txt impedance follower
.endc
.end
"""

# Core alone with its drains held where the output stage leaves them: the
# differential drain current against the pair input, all twelve at zero offset.
PAIR = PREAMBLE + CORE + """vdp dp 0 {drain}
vdn dn 0 {drain}
vpcm pcm 0 {gate}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5u {ramp_end} 0 0.5u
let vd = v(drive)
let difference = i(vdp) - i(vdn)
wrdata pair.txt vd difference
alter vdp dc = {drain_high}
alter vdn dc = {drain_low}
tran 0.5u {ramp_end} 0 0.5u
let vd = v(drive)
let difference = i(vdp) - i(vdn)
wrdata pair_split.txt vd difference
.endc
.end
"""

# Same differential drive as the gain bench
DIFFERENTIAL = """vdifference difference 0 dc 0 ac 1
vcommon common 0 0.45
esignalp sigp common difference 0 0.5
esignaln sign common difference 0 -0.5
"""

TRANSISTORS = PREAMBLE + """.include {top}
.include {fixture}
vddl vddl 0 {{vdd}}
""" + DIFFERENTIAL + """
.control
set num_threads=1
{points}
.endc
.end
"""

MODEL = """model against transistors
.subckt vga vdd vss inp inn outp outn vcp vcn vref trim2 trim1 trim0
nvga inp inn outp outn vcp vcn vref vgamodel
.ends
{card}
.param vdd=1.8
.include {fixture}
vdd vdd 0 {{vdd}}
vddl vddl 0 {{vdd}}
""" + DIFFERENTIAL + """
.control
pre_osdi {osdi}
set num_threads=1
{points}
.endc
.end
"""

POINT = """alter vcontrol dc = {vc}
ac lin 1 {frequency:g} {frequency:g}
let gain = db(v(outp) - v(outn))
echo "{tag} {vc} $&gain"
"""


def steering(control, centre, half_width, corner_low, corner_high):
    """Share of the full ladder current, 1 at the minimum gain end: a ramp with a rounded corner at each end."""
    low = np.sqrt((control - centre + half_width) ** 2 + corner_low**2)
    high = np.sqrt((control - centre - half_width) ** 2 + corner_high**2)
    return 0.5 - (low - high) / (4 * half_width)


def pair_law(voltage, tail, c1, c3, c5, rise):
    """Differential drain current of one pair. The tail current rises by rise * |v| once the pair is steered, because the tail node follows the gate."""
    steer = np.tanh(c1 * voltage + c3 * voltage**3 + c5 * voltage**5)
    return tail * steer * (1 + rise * voltage * steer)


def sorted_curve(x, y, name):
    """A block run's curve as arrays sorted in x, failing when it is short or not finite."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if x.size < 20 or x.size != y.size or not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise measure.MeasureError(f"{name} curve too short or not finite")
    order = np.argsort(x)
    return x[order], y[order]


def fit_pair_law(voltage, difference, pairs=PAIRS):
    """Tail current and the odd series inside the tanh, from the array's curve at zero offset."""
    voltage, difference = sorted_curve(voltage, difference, "pair")
    if voltage[0] > -0.8 * PAIR_SWEEP or voltage[-1] < 0.8 * PAIR_SWEEP:
        raise measure.MeasureError(f"pair curve spans {voltage[0]:.3f} to {voltage[-1]:.3f} V only")
    full = (difference[-1] - difference[0]) / 2
    if abs(full) <= 0:
        raise measure.MeasureError("pair curve is flat")
    slope = np.gradient(difference, voltage)
    inner = abs(voltage) <= 0.9 * PAIR_SWEEP
    start = [full / pairs, slope[np.argmin(abs(voltage))] / full, 0.0, 0.0, 0.0]

    def residual(p):
        current = pairs * pair_law(voltage, *p)
        gain = np.gradient(current, voltage)
        return np.concatenate([(current - difference)[inner] / abs(full), (gain - slope)[inner] / abs(slope).max()])

    fitted = least_squares(residual, start, bounds=([-np.inf, 0, 0, 0, 0], [np.inf] * 5))
    tail, c1, c3, c5, rise = fitted.x
    model = pairs * pair_law(voltage, *fitted.x)
    worst = float(abs(np.gradient(model, voltage) - slope)[inner].max() / abs(slope).max())
    if worst > PAIR_FIT_TOLERANCE:
        raise measure.MeasureError(f"pair law fit misses the slope by {100 * worst:.1f} % of its peak")
    return {"i_tail": tail, "pair_c1": c1, "pair_c3": c3, "pair_c5": c5, "pair_rise": rise}, worst


def fit_router_law(control, ladder_current, spacing_current):
    """Ladder ratio and the ramp's centre, half width and corner, from I_L against the control."""
    control, ladder_current = sorted_curve(control, ladder_current, "router")
    if not spacing_current > 0:
        raise measure.MeasureError(f"spacing current {spacing_current} is not positive")
    full = ladder_current[0]
    if not full > 0 or ladder_current[-1] > 0.05 * full:
        raise measure.MeasureError("router curve does not run from full current to none")
    share = ladder_current / full
    middle = control[np.argmin(abs(share - 0.5))]
    reach = control[share < 0.05][0] - control[share > 0.95][-1]

    def residual(p):
        return steering(control, *p) - share

    fitted = least_squares(residual, [middle, max(reach, 0.02) / 2, 0.01, 0.01],
                           bounds=([-0.3, 0.005, 1e-4, 1e-4], [0.3, 1.0, 0.2, 0.2]))
    worst = float(abs(residual(fitted.x)).max())
    if worst > LAW_FIT_TOLERANCE:
        raise measure.MeasureError(f"router law fit misses by {100 * worst:.1f} % of full scale")
    centre, half_width, corner_low, corner_high = fitted.x
    return {"ladder_ratio": full / spacing_current, "i_spacing": spacing_current, "law_centre": centre,
            "law_half_width": half_width, "law_corner_low": corner_low, "law_corner_high": corner_high}, worst


def fit_drain_conductance(voltage, balanced, split, step, pair):
    """Differential drain conductance, falling as the pairs steer: g_node - g_steer * sum of share squared."""
    voltage = np.asarray(voltage, float)
    balanced = np.asarray(balanced, float)
    split = np.interp(voltage, *np.asarray(split, float))
    if voltage.size < 20 or not np.all(np.isfinite(split)):
        raise measure.MeasureError("drain conductance curve too short or not finite")
    conductance = -(split - balanced) / (2 * step)
    inner = abs(voltage) <= 0.9 * PAIR_SWEEP
    share = np.tanh(pair["pair_c1"] * voltage + pair["pair_c3"] * voltage**3 + pair["pair_c5"] * voltage**5)
    basis = np.column_stack([np.ones_like(voltage), -PAIRS * share**2])[inner]
    (node, steer), *_ = np.linalg.lstsq(basis, conductance[inner], rcond=None)
    if not node > 0:
        raise measure.MeasureError(f"drain conductance {node} is not positive")
    worst = float(abs(basis @ [node, steer] - conductance[inner]).max() / node)
    if worst > PAIR_FIT_TOLERANCE:
        raise measure.MeasureError(f"drain conductance fit misses by {100 * worst:.1f} %")
    return {"g_node": node, "g_steer": steer}, worst


def output_figures(frequency, impedance, follower):
    """Flat drain impedance, output follower gain and the drain node capacitance."""
    frequency = np.asarray(frequency, float)
    impedance = np.asarray(impedance, float)
    if frequency.size < 10 or not np.all(impedance > 0) or not np.all(np.asarray(follower) > 0):
        raise measure.MeasureError("output transfer missing or not positive")
    pole = measure.f3db(frequency, 20 * np.log10(impedance))
    return float(impedance[0]), float(follower[0]), float(1 / (2 * np.pi * pole * impedance[0]))


def read_tagged(text, tag, count):
    return ngspice.tagged(text, tag, count, required=True)


def card(parameters):
    words = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    return f".model vgamodel vga {words}"


def points(tag, frequency=SPOT_FREQUENCY):
    return "".join(POINT.format(vc=vc, tag=tag, frequency=frequency) for vc in CONTROL_POINTS)


def fit_blocks(folder, environment):
    """Parameters of the model from block runs at the run's corner."""
    files = {"header": environment["SIGNOFF_HEADER"], "netlist": environment["SIGNOFF_NETLIST"]}

    text = ngspice.run(folder, "inputs", INPUTS.format(name="inputs", ramp_end="730u", **files))
    follower = read_tagged(text, "follower", 1)[0][0]
    source = read_tagged(text, "source", 1)[0][0]
    law = measure.read_table(folder / "law.txt", ["time", "vc", "spacing_current", "top", "bottom", "drop"])
    swept = law["time"] > 10e-6
    ladder_current = (law["top"] + law["bottom"]) / 2
    spacing_current = float(np.median(law["spacing_current"][swept]))
    router, law_error = fit_router_law(law["vc"][swept], ladder_current[swept], spacing_current)
    full = np.argmax(ladder_current)
    r_unit = float(law["drop"][full] / (11 * ladder_current[full]))

    taps = "\n".join([f"btapa{k} ta{k} tapa v = v(drive)/2" for k in range(1, PAIRS)]
                     + [f"btapb{k} tb{k} tapb v = -v(drive)/2" for k in range(1, PAIRS)])
    core = {"source": f"{source:.6f}", "taps": taps, "ramp_end": "200u"}
    text = ngspice.run(folder, "output", OUTPUT.format(name="output", flat=FLAT_FREQUENCY, **files, **core))
    drain = read_tagged(text, "drain", 1)[0][0]
    gate = read_tagged(text, "gate", 1)[0][0]
    response = measure.read_table(folder / "transfer.txt", ["frequency", "impedance", "follower"])
    impedance, output_gain, capacitance = output_figures(response["frequency"], response["impedance"],
                                                          response["follower"])

    split = {"drain_high": f"{drain + DRAIN_STEP:.6f}", "drain_low": f"{drain - DRAIN_STEP:.6f}"}
    ngspice.run(folder, "pair", PAIR.format(name="pair", drain=f"{drain:.6f}", gate=f"{gate:.6f}", **split, **files,
                                         **core))
    pair = measure.read_table(folder / "pair.txt", ["time", "vd", "difference"])
    pairs, pair_error = fit_pair_law(pair["vd"], pair["difference"])
    shifted = measure.read_table(folder / "pair_split.txt", ["time", "vd", "difference"])
    node, node_error = fit_drain_conductance(pair["vd"], pair["difference"], (shifted["vd"], shifted["difference"]),
                                             DRAIN_STEP, pairs)
    agreement = impedance * node["g_node"]
    if abs(agreement - 1) > NODE_TOLERANCE:
        raise measure.MeasureError(f"drain impedance {impedance:.1f} Ohm and conductance {node['g_node']:.4g} S disagree")

    parameters = {"follower_gain": follower, "r_unit": r_unit, **router, **pairs, **node,
                  "c_drain": capacitance, "output_gain": output_gain}
    return parameters, {"law_fit_error": law_error, "pair_fit_error": pair_error, "node_fit_error": node_error,
                        "node_agreement": agreement, "source_v": source, "drain_v": drain}


def compile_model(folder):
    target = folder / "vga.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True, timeout=300)
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.exists():
        raise measure.MeasureError("openvaf failed, see openvaf.log")
    return target


def main():
    environment = os.environ
    try:
        folder = Path(environment["SIGNOFF_DIR"])
        environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"error: {missing} is not set", file=sys.stderr)
        return 2
    try:
        parameters, quality = fit_blocks(folder, environment)
        osdi = compile_model(folder)
        files = {"header": environment["SIGNOFF_HEADER"], "netlist": environment["SIGNOFF_NETLIST"],
                 "top": ROOT / "cells" / "vga.spice", "fixture": ROOT / "bench" / "fixture.spice"}
        text = ngspice.run(folder, "transistors", TRANSISTORS.format(name="transistors", points=points("transistors"), **files))
        transistors = read_tagged(text, "transistors", 2)
        text = ngspice.run(folder, "model", MODEL.format(card=card(parameters), fixture=files["fixture"], osdi=osdi,
                                                      points=points("model")))
        model = read_tagged(text, "model", 2)
    except (measure.MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if [row[0] for row in transistors] != list(CONTROL_POINTS) or [row[0] for row in model] != list(CONTROL_POINTS):
        print("error: control points missing from a run", file=sys.stderr)
        return 1

    for name, value in parameters.items():
        print(f"parameter {name} = {value:.6g}")
    for name, value in quality.items():
        print(f"{name} = {value:.6g}")
    for (vc, gain), (_, fitted) in zip(transistors, model):
        print(f"vc {1000 * vc:+.0f} mV: transistors {gain:.3f} dB, model {fitted:.3f} dB")
    print(f"gain_err_db = {max(abs(gain - fitted) for (_, gain), (_, fitted) in zip(transistors, model)):.6g}")
    print(f"model_max_gain_db = {model[-1][1]:.6g}")
    print(f"model_range_db = {model[-1][1] - model[0][1]:.6g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU time (seconds) {used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
