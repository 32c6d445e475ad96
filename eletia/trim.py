# -----------------------------------------------------------------------------
# trim.py  Trim of the tuning DAC code, and the TIA at that code
# -----------------------------------------------------------------------------
"""Command bench of the trimmed TIA.

Usage: python3 -m eletia.trim {full,lowcut,recover,startup,step} [FOLDER]

Run from the project root by signoff, once for each corner and sample.
FOLDER defaults to $SIGNOFF_DIR, which holds the corner's header.spice and
cells.spice. Every deck of one run holds the same netlist, so each sees the
sample's own mismatch. A failed simulation or a missing figure ends with
exit status 1.
"""

import math
import os
import re
import sys
from pathlib import Path

from eletia import post
from eletia.measure import MeasureError
from eletia.runs import Chain, compose, corner_header, generated, read_raw, simulate, warm_nodesets

# -----------------------------------------------------------------------------
# Trim conditions
# -----------------------------------------------------------------------------
# The target is the chord of the extracted MEPR at 1 uA with the bench's
# 0.25 uA at tt, 27 C. Both codes are trimmed to it, so that I/Is at 2 uA is
# that of 1 uA.
TRIM_TEMP    = 27
TRIM_VDD     = 3.3
TARGET_CHORD = 0.48
ELEMENTS     = 16
SLOPE        = ELEMENTS * 1.380649e-23 * (TRIM_TEMP + 273.15) / 1.602176634e-19
NOMINAL_CODE = 77
RANGE_GUESS  = 2.3          # 2 uA code over 1 uA code at tt
FULL_SCALE   = 255
TRIES        = 10
PRIOR_GAIN   = 0.8          # du/d(ln code) seen at tt and slow, against 1 in theory
TEMP_STEP    = 5             # largest step of the temperature sweep, C
IN_LIMIT     = 1e-3
VINT_LIMIT   = 50e-3

# code steps of the step mode
STEP_TIME    = 100e-6
RANGE_DELAY  = 1e-3         # 2 uA flows this long before the range change
EDGE         = 10e-9
SETTLE_AFTER = 6.9e-3       # run length after a write, as the settle bench after its step


# -----------------------------------------------------------------------------
# Search arithmetic
# -----------------------------------------------------------------------------

def chord_variable(chord, slope=SLOPE):
    """-ln(1 - exp(-chord / N UT)), which rises as ln(code) for a weak-inversion MEPR."""
    if not chord > 0:
        raise MeasureError(f"chord of {chord:g} V")
    return -math.log1p(-math.exp(-chord / slope))


def next_code(code, chord, target=TARGET_CHORD, previous=None, slope=SLOPE):
    """The code whose chord should meet the target, from this point and, where known, the last one.

    previous is (code, chord) of the last locked point. Without it the
    weak-inversion relation (unit slope of u on ln code) is used.
    """
    u, goal = chord_variable(chord, slope), chord_variable(target, slope)
    gain = PRIOR_GAIN
    if previous is not None and previous[0] != code:
        gain = (u - chord_variable(previous[1], slope)) / (math.log(code) - math.log(previous[0]))
    gain = min(max(gain, 0.3), 3.0)
    return int(min(max(math.floor(code * math.exp((goal - u) / gain) + 0.5), 1), FULL_SCALE))


def nearest(points, target=TARGET_CHORD):
    """Code of the locked point whose chord lies nearest the target."""
    if not points:
        raise MeasureError("no locked operating point in the search")
    return min(points, key=lambda code: (abs(points[code] - target), code))


# -----------------------------------------------------------------------------
# Trim search
# -----------------------------------------------------------------------------

def operating_point(folder, chain, name, code, current, warm=None):
    header = corner_header(folder, vdd=TRIM_VDD, temp=TRIM_TEMP)
    nodesets = warm_nodesets(warm) if warm else generated("trim_op.sp", chain)
    deck = compose("trim_op.sp", chain, header, nodesets, {"idc": current, "code": code})
    values = read_raw(simulate(folder, name, deck) / "op.raw")
    tia = chain.tia_path
    try:
        chord = values["v(outdc)"] - values[f"v({tia}.vin)"]
        in_error = values["v(in)"] - values[f"v({tia}.vin)"]
        vint_error = values[f"v({tia}.vint)"] - values[f"v({tia}.vmid)"]
    except KeyError as missing:
        raise MeasureError(f"{name}: no node {missing} in op.raw") from None
    return values, chord, abs(in_error) <= IN_LIMIT and abs(vint_error) <= VINT_LIMIT


def bracket(points, target=TARGET_CHORD):
    """Lower code of two adjacent locked codes whose chords lie on either side of the target, or None."""
    for code in sorted(points):
        if code + 1 in points and points[code] >= target >= points[code + 1]:
            return code
    return None


def search(folder, chain, current, start, warm=None, log=None):
    """Trimmed code for this current, the chord there and its operating point.

    The chord falls as the code rises. The search ends when two adjacent
    codes bracket the target, and takes the one nearer to it.
    """
    label = f"{current * 1e6:g}u"
    code, previous, points, states = start, None, {}, {}
    for step in range(TRIES):
        values, chord, locked = operating_point(folder, chain, f"trim_{label}_{step}", code, current, warm)
        warm = values
        if log is not None:
            log.append(f"{label} step {step}: code {code}, chord {chord:.5f} V, {'locked' if locked else 'loop lost'}")
        if not locked:
            code = min(FULL_SCALE, math.floor(code * 1.25 + 1))
            continue
        points[code], states[code] = chord, values
        low = bracket(points)
        if low is not None:
            best = nearest({low: points[low], low + 1: points[low + 1]})
            return best, points[best], states[best]
        following = next_code(code, chord, previous=previous)
        if following == code or following in points:
            base = nearest(points)
            following = base + 1 if points[base] > TARGET_CHORD else base - 1
        if not 1 <= following <= FULL_SCALE or following in points:
            best = nearest(points)
            if log is not None:
                log.append(f"{label}: the target lies beyond code {best}, the end of the range")
            return best, points[best], states[best]
        previous, code = (code, chord), following
    raise MeasureError(f"trim at {label}: no code found in {TRIES} operating points")


# -----------------------------------------------------------------------------
# Rows at the trimmed code
# -----------------------------------------------------------------------------

GENERATORS = re.compile(r"_(flicker|ibd|ibs|idid|ididedge|igd|igig|igs|rbulk|rdrain|rgate|rjund|rjuns|rsource|rwell"
                        r"|body|end|1overf|thermal|id|rs)$")


def device_totals(values):
    """{device: output noise density} of every device, without its separate generators."""
    return {name[len("onoise_"):]: value for name, value in values.items()
            if name.startswith("onoise_") and name not in ("onoise_spectrum", "onoise_total")
            and not GENERATORS.search(name)}


def dac_noise(run, chain, gain_floor=1e3):
    """Input-referred noise of the DAC, its own bias line included, at 100 kHz, from the device contributions.

    The devices' output densities must add up, root-sum, to the spectrum, so
    that no device is left out of the sum.
    """
    values = read_raw(run / "contributions.raw")
    spectrum, referred = values.get("onoise_spectrum"), values.get("inoise_spectrum")
    if spectrum is None or referred is None or not referred > 0:
        raise MeasureError(f"{run}: no noise spectrum in contributions.raw")
    devices = device_totals(values)
    whole = math.sqrt(sum(value ** 2 for value in devices.values()))
    if not math.isclose(whole, spectrum, rel_tol=0.01):
        raise MeasureError(f"{run}: device contributions add up to {whole:g}, the spectrum is {spectrum:g}")
    own = [value for name, value in devices.items() if f".{chain.dac_path}." in f".{name}"]
    if not own:
        raise MeasureError(f"{run}: no contribution of {chain.dac_path}")
    gain = spectrum / referred
    if gain < gain_floor:
        raise MeasureError(f"{run}: transimpedance of {gain:g} Ohm at 100 kHz")
    return math.sqrt(sum(value ** 2 for value in own)) / gain


def ac_rows(folder, chain, tag, code, current, vdd=None, warm=None):
    """The ac deck at this code and current; warm, an operating point of the search, sets every node."""
    header = corner_header(folder, vdd=vdd)
    nodesets = warm_nodesets(warm) if warm else generated("ac.sp", chain)
    deck = compose("ac.sp", chain, header, nodesets, {"idc": current, "code": code})
    return post.ac(simulate(folder, tag, deck))


def noise_rows(folder, chain, code, current, warm):
    header = corner_header(folder)
    deck = compose("noise.sp", chain, header, warm_nodesets(warm), {"idc": current, "code": code})
    at = deck.index(".endc")
    deck[at:at] = ["noise v(out) Iph lin 1 100k 100k 1", "setplot noise3", "write contributions.raw"]
    deck.insert(deck.index(".control") + 1, "set filetype=ascii")
    run = simulate(folder, "noise", deck)
    figures = post.noise(run)
    figures["dac_noise"] = dac_noise(run, chain) * 1e15
    return figures


def settle_rows(folder, chain, tag, code, warm):
    header = corner_header(folder)
    deck = compose("settle.sp", chain, header, warm_nodesets(warm), {"code": code})
    return post.settle(simulate(folder, tag, deck))


def settle_run(folder, chain, tag, params, drivers, warm, current=None):
    """The settle deck from a locked loop at 1 uA, warm, with the code stepped by the drivers."""
    header = corner_header(folder)
    deck = compose("settle.sp", chain, header, warm_nodesets(warm), params, drivers=drivers)
    if current is not None:
        deck = [current if line.split()[:1] == ["Iph"] else line for line in deck]
    return simulate(folder, tag, deck)


def stepped_drivers(before, after, at):
    """Tester drivers that change the code from one value to another at a time, with 10 ns edges."""
    lines = []
    for bit in range(7, -1, -1):
        low, high = (before >> bit) & 1, (after >> bit) & 1
        lines.append(f"Vcode{bit}  drive{bit} 0  pwl(0 {{{low}*vdd}} {at:.9g} {{{low}*vdd}} {at + EDGE:.9g} {{{high}*vdd}})")
        lines.append(f"Rcode{bit}  drive{bit} code{bit}  1k")
    return lines


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def trim(folder, chain, log, states, both=True):
    """Trimmed codes; states gets the search's operating point at each current."""
    code_1u, chord_1u, state = search(folder, chain, 1e-6, NOMINAL_CODE, log=log)
    figures = {"code_1u": code_1u, "chord_1u": chord_1u, "lsb_share": 100.0 / code_1u}
    if both:
        start = min(FULL_SCALE, round(RANGE_GUESS * code_1u))
        code_2u, chord_2u, wide = search(folder, chain, 2e-6, start, warm=state, log=log)
        figures |= {"code_2u": code_2u, "chord_2u": chord_2u, "range_ratio": code_2u / code_1u}
        states[2e-6] = wide
    states[1e-6] = state
    return figures


def working_point(folder, chain, code, current, states, vdd=None):
    """Every node at this code and current at the corner's own temperature and supply.

    It starts from the search's operating point at the trim temperature and
    sweeps the temperature to the corner's, because at -40 C no operating
    point was found from the generated nodesets, nor by a sweep of the
    photocurrent from the dark. At the trim's own conditions the search's
    point serves as it is.
    """
    header = corner_header(folder, vdd=vdd)
    text = "\n".join(header)
    temperature = float(re.search(r"(?m)^\.temp\s+(\S+)", text).group(1))
    supply = float(re.search(r"(?m)^\.param\s+vdd\s*=\s*(\S+)", text).group(1))
    if temperature == TRIM_TEMP and supply == TRIM_VDD:
        return states[current]
    return cooled(folder, chain, f"temperature_{current * 1e6:g}u", header, temperature, states[current],
                  {"idc": current, "code": code})


def cooled(folder, chain, name, header, temperature, warm, params):
    """The last point of a temperature sweep from the trim temperature to the corner's, from a warm start."""
    points = max(1, math.ceil(abs(temperature - TRIM_TEMP) / TEMP_STEP))
    step = (temperature - TRIM_TEMP) / points or TEMP_STEP      # one point where only the supply differs
    sweep = {"sweep_from": TRIM_TEMP, "sweep_to": temperature, "sweep_step": step}
    run = simulate(folder, name, compose("trim_temp.sp", chain, header, warm_nodesets(warm), params | sweep))
    point = read_raw(run / "sweep.raw", point=-1)
    if not math.isclose(point.get("temp-sweep", float("nan")), temperature, abs_tol=0.01):
        raise MeasureError(f"{run}: the temperature sweep ended at {point.get('temp-sweep')} C, not {temperature:g} C")
    return {name: value for name, value in point.items() if name != "temp-sweep"}


def full(folder, chain, log):
    states = {}
    figures = trim(folder, chain, log, states)
    code_1u, code_2u = int(figures["code_1u"]), int(figures["code_2u"])
    point = working_point(folder, chain, code_1u, 1e-6, states)
    loaded = ac_rows(folder, chain, "ac_1u", code_1u, 1e-6, warm=point)
    unlit = dark_point(folder, chain, code_1u)
    dark = ac_rows(folder, chain, "ac_0u", code_1u, 0.0, warm=unlit)
    figures |= {
        "zt_100k": loaded["zt_100k"], "f_high": min(loaded["f_high"], dark["f_high"]), "f_low": loaded["f_low"],
        "peak": max(loaded["peak"], dark["peak"]), "peak_0u": dark["peak"], "peak_1u": loaded["peak"],
        "zt_100k_0u": dark["zt_100k"], "op_vint_mv": loaded["op_vint_mv"],
    }
    noise = noise_rows(folder, chain, code_1u, 1e-6, point)
    figures |= {"in_100k": noise["in_100k"], "dac_noise": noise["dac_noise"]}
    settle = settle_rows(folder, chain, "settle", code_1u, unlit)
    figures |= {"error_5ms": settle["error_5ms"], "recovery": settle["recovery"]}
    wide = ac_rows(folder, chain, "ac_2u", code_2u, 2e-6, vdd=3.0,
                   warm=working_point(folder, chain, code_2u, 2e-6, states, vdd=3.0))
    figures |= {"zt_100k_2u": wide["zt_100k"], "f_low_2u": wide["f_low"]}
    return figures


def lowcut(folder, chain, log):
    states = {}
    figures = trim(folder, chain, log, states, both=False)
    code_1u = int(figures["code_1u"])
    loaded = ac_rows(folder, chain, "ac_1u", code_1u, 1e-6, warm=working_point(folder, chain, code_1u, 1e-6, states))
    return figures | {"f_low": loaded["f_low"], "peak_1u": loaded["peak"]}


def step(folder, chain, log):
    """A one-LSB write at 1 uA, and the change from the 1 uA to the 2 uA code with 2 uA flowing.

    A higher code lets the MEPR carry more than the photocurrent, so both
    writes drive vint below vmid (side -1). With 2 uA on the 1 uA code the
    loop is lost and vint sits at its upper clamp until the range changes.
    """
    states = {}
    figures = trim(folder, chain, log, states)
    code_1u, code_2u = int(figures["code_1u"]), int(figures["code_2u"])
    point = working_point(folder, chain, code_1u, 1e-6, states)
    run = settle_run(folder, chain, "lsb_step", {"idc": 1e-6, "low": 1e-6, "high": 1e-6, "step": STEP_TIME, "side": -1},
                     stepped_drivers(code_1u, code_1u + 1, STEP_TIME), point)
    lsb = post.settle(run)
    swing, _ = post._measures(run, ("vint_peak",))
    figures |= {"lsb_error_5ms": lsb["error_5ms"], "lsb_vint_mv": 1e3 * swing["vint_peak"]}
    change = STEP_TIME + RANGE_DELAY
    current = f"Iph     in     0      pwl(0 1u {STEP_TIME:.9g} 1u {STEP_TIME + 10e-6:.9g} 2u)"
    wide = post.settle(settle_run(folder, chain, "range_change", {"idc": 1e-6, "step": change, "stop": change + SETTLE_AFTER, "side": -1},
                                  stepped_drivers(code_1u, code_2u, change), point, current=current))
    figures |= {"range_recovery": wide["recovery"], "range_error_5ms": wide["error_5ms"],
                "range_ring_mv": wide["ring_mv"]}
    return figures


def recover(folder, chain, log):
    """The falling step and the flash from 1 uA at the trimmed code, each from the working point at 1 uA."""
    states = {}
    figures = trim(folder, chain, log, states, both=False)
    code_1u = int(figures["code_1u"])
    nodesets = warm_nodesets(working_point(folder, chain, code_1u, 1e-6, states))
    header = corner_header(folder)
    fall = post.settle(simulate(folder, "settle_fall", compose("settle_fall.sp", chain, header, nodesets, {"code": code_1u})))
    flash = post.flash(simulate(folder, "flash", compose("flash.sp", chain, header, nodesets, {"code": code_1u})))
    return figures | {"error_5ms_fall": fall["error_5ms"], "recovery_fall": fall["recovery"],
                      "ring_fall_mv": fall["ring_mv"], "recovery_flash": flash["recovery"], "ring_flash_mv": flash["ring_mv"]}


def dark_point(folder, chain, code):
    """Every node in the dark at this code, at the corner's own temperature and supply.

    At -40 C the operating point in the dark fell back to a transient run from
    the generated nodesets, so it is found at 27 C and the corner's supply,
    and carried to the corner's temperature by a sweep.
    """
    header = corner_header(folder)
    temperature = float(re.search(r"(?m)^\.temp\s+(\S+)", "\n".join(header)).group(1))
    params = {"idc": 0.0, "code": code}
    deck = compose("trim_op.sp", chain, corner_header(folder, temp=TRIM_TEMP), generated("trim_op.sp", chain), params)
    point = read_raw(simulate(folder, "dark_27c", deck) / "op.raw")
    if temperature != TRIM_TEMP:
        point = cooled(folder, chain, "dark_temperature", header, temperature, point, params)
    return point


def startup(folder, chain, log):
    """Start-up at the power-on code; the deck's comparison point starts from the dark working point."""
    point = {name: value for name, value in dark_point(folder, chain, NOMINAL_CODE).items()
             if not name.startswith("v(drive")}
    deck = compose("startup_dac.sp", chain, corner_header(folder), warm_nodesets(point), {})
    return post.startup(simulate(folder, "startup", deck, here=True))


MODES = {"full": full, "lowcut": lowcut, "recover": recover, "startup": startup, "step": step}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in MODES:
        print(f"usage: python3 -m eletia.trim {{{','.join(MODES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "."))
    log = []
    try:
        figures = MODES[argv[1]](folder, Chain(folder, "tia_dac"), log)
    except MeasureError as error:
        Path(folder, "trim.log").write_text("\n".join(log) + "\n")
        print(f"trim: {error}", file=sys.stderr)
        return 1
    Path(folder, "trim.log").write_text("\n".join(log) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
