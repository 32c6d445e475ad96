# -----------------------------------------------------------------------------
# post.py  Bench post-processing, prints figures for sign-off
# -----------------------------------------------------------------------------
"""Reads what a bench deck wrote in its run folder and prints 'name = value' lines.

Usage: python3 -m eletia.post BENCH [FOLDER]

FOLDER defaults to $SIGNOFF_DIR, else the current folder. A failed operating
point check, a missing file or a figure that can't be found ends the script
with exit status 1 and prints no figure for it.
"""

import os
import sys
from pathlib import Path

import numpy as np

from eletia import measure
from eletia.data import column, read_columns
from eletia.measure import MeasureError

# -----------------------------------------------------------------------------
# Design values and operating point limits
# -----------------------------------------------------------------------------

DESIGNED_ZT     = 250e3 * 6e-12 / 1.5e-12   # Rd*Cd/Ci, Ohm
REFERENCE_HZ    = 100e3
RIPPLE_HZ       = {"10k": 10e3, "100k": 100e3, "1m": 1e6}
IN_LIMIT_V      = 1e-3
VINT_LIMIT_V    = 50e-3
OVERLOAD_V      = 0.5                         # vint from vmid
OUTDC_FLOOR_V   = 0.1                         # below vin
OUTDC_CEILING_V = 0.3                         # below vdd
DAC_CODES       = 256
DAC_NOMINAL     = 77


# -----------------------------------------------------------------------------
# Simulator log
# -----------------------------------------------------------------------------
# ngspice carries on after each of these lines, so the log is their only trace.
# A dynamic gmin or source stepping that completes is a converged operating point.
LOG_FAILURES = {
    "transient op started":                "the operating point fell back to a transient run",
    "transient op failed":                 "no operating point",
    "could not be simulated successfully": "no operating point",
    "nodeset on non-existent node":        "a nodeset names a node that the netlist lacks",
    ".nodeset syntax error":               "a nodeset could not be read",
    "for .ic|.nodeset statement":          "a nodeset could not be read",
}


def simulator_log(path):
    """Raises MeasureError where an ngspice log shows a fallen-back or failed operating point or a bad nodeset."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    problems = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        for text, meaning in LOG_FAILURES.items():
            if text in line.lower():
                problems.append(f"{meaning} (line {number}: {line.strip()[:80]})")
    if problems:
        more = f", and {len(problems) - 3} more" if len(problems) > 3 else ""
        raise MeasureError(f"{path}: " + "; ".join(problems[:3]) + more)


def _table(folder, name, rows=2):
    path = Path(folder, name)
    return read_columns(path, rows), path


def _parameter(folder, name):
    table, path = _table(folder, "params.data", rows=1)
    return float(column(table, name, path)[0])


def operating_point(folder, name="op.data"):
    """Checks the operating point that the deck saved; returns the figures to print."""
    table, path = _table(folder, name, rows=1)
    values = {name: float(column(table, name, path)[0]) for name in ("in", "vin", "vint", "vmid")}
    in_error = values["in"] - values["vin"]
    vint_error = values["vint"] - values["vmid"]
    figures = {"op_in_mv": 1e3 * in_error, "op_vint_mv": 1e3 * vint_error}
    problems = []
    if abs(in_error) > IN_LIMIT_V:
        problems.append(f"in is {1e3 * in_error:.3f} mV from vin")
    if abs(vint_error) > VINT_LIMIT_V:
        problems.append(f"vint is {1e3 * vint_error:.1f} mV from vmid")
    if problems:
        raise MeasureError("operating point check failed: " + ", ".join(problems))
    return figures


# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------

def ac(folder):
    figures = operating_point(folder)
    table, path = _table(folder, "ac.data")
    frequency, zt = column(table, "frequency", path), column(table, "zt", path)
    lower, upper = measure.cutoffs(frequency, zt, REFERENCE_HZ)
    figures |= {
        "zt_100k": measure.log_interpolate(frequency, zt, REFERENCE_HZ) / 1e6,
        "f_high": upper / 1e6,
        "f_low": lower / 1e3,
        "peak": measure.peaking_db(frequency, zt, REFERENCE_HZ),
    }
    return figures


def noise(folder):
    figures = operating_point(folder)
    table, path = _table(folder, "noise.data")
    density = measure.spot_noise(column(table, "frequency", path), column(table, "inoise", path), REFERENCE_HZ)
    return figures | {"in_100k": density * 1e15}


def stability(folder):
    """Phase margin of every loop the deck saved as loop_NAME.data; pm is the smallest.

    A deck that measures its loop at several operating points saves each as
    op_NAME.data beside loop_NAME.data, and every one of them is checked. The
    slew path bench also saves the path's full current and dead zone.
    """
    shared = Path(folder, "op.data")
    if shared.is_file():
        figures = operating_point(folder)
    else:
        ops = sorted(Path(folder).glob("op_*.data"))
        if not ops:
            raise MeasureError(f"{folder}: neither op.data nor op_*.data")
        figures = {}
        for path in ops:
            for key, value in operating_point(folder, path.name).items():
                figures[f"{key}_{path.stem[len('op_'):]}"] = value
    if Path(folder, "path.data").is_file():
        table, path = _table(folder, "path.data", rows=1)
        figures |= {name: float(column(table, name, path)[0]) for name in ("full_na", "dead_zone_mv")}
    paths = sorted(Path(folder).glob("loop_*.data"))
    if not paths:
        raise MeasureError(f"{folder}: no loop_*.data file")
    for path in paths:
        table = read_columns(path)
        arrays = [column(table, name, path) for name in ("frequency", "re", "im")]
        name = path.stem[len("loop_"):]
        figures["pm_" + name] = measure.phase_margin(*arrays)
        figures["fc_" + name] = measure.unity_frequency(*arrays) / 1e6
    figures["pm"] = min(value for key, value in figures.items() if key.startswith("pm_"))
    return figures


def psrr(folder):
    """Output per volt of supply in dB at each ripple frequency, and the inner nodes at 100 kHz."""
    figures = operating_point(folder)
    table, path = _table(folder, "psrr.data")
    frequency = column(table, "frequency", path)
    for label, at in RIPPLE_HZ.items():
        figures["out_" + label] = measure.level_db(frequency, column(table, "out", path), at)
    for name in ("vin", "vmid", "vint", "outdc"):
        figures[name + "_100k"] = measure.level_db(frequency, column(table, name, path), REFERENCE_HZ)
    return figures


def pulse(folder):
    table, path = _table(folder, "tran.data")
    ratio = measure.pulse_ratio(column(table, "time", path), column(table, "out", path),
                                _parameter(folder, "edge"), _parameter(folder, "amplitude") * DESIGNED_ZT)
    return {"ratio": ratio}


def _measures(folder, wanted, name="measures.data"):
    """{name: value} of the 'name = value' lines that a deck wrote; a 'name failed' line fails."""
    path = Path(folder, name)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values, failed = {}, []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if len(words) == 2 and words[1] == "failed":
            failed.append(words[0])
            continue
        if len(words) != 3 or words[1] != "=":
            raise MeasureError(f"{path}: line {number} is not 'name = value': {line.strip()}")
        try:
            value = float(words[2])
        except ValueError:
            raise MeasureError(f"{path}: line {number}: {words[2]} is not a number") from None
        if not np.isfinite(value):
            raise MeasureError(f"{path}: line {number}: {words[0]} is {words[2]}")
        values[words[0].lower()] = value
    if failed:
        raise MeasureError(f"{path}: measure failed in the deck: {', '.join(failed)}")
    missing = [key for key in wanted if key not in values]
    if missing:
        raise MeasureError(f"{path}: no measure {', '.join(missing)}")
    return values, path


RECOVERY_MEASURES = ("step", "side", "in_limit", "vint_limit", "overload_limit", "supply",
                     "in_at_check", "vint_at_check", "in_final", "vint_final", "in_exit", "vint_exit",
                     "overload_exit", "swing_high", "swing_low", "vint_late_pp", "outdc_low", "outdc_high",
                     "outdc_floor")


def _recovery(m, path):
    """Figures of the loop after the edge at 'step', and the reasons that void the run.

    side is +1 where that edge drives vint above vmid into its overload, -1
    below. The exits are the last crossings of each band after the edge.
    """
    # crossings taken at other levels would mean something else
    for name, level in (("in_limit", IN_LIMIT_V), ("vint_limit", VINT_LIMIT_V), ("overload_limit", OVERLOAD_V)):
        if not np.isclose(m[name], level, rtol=1e-6, atol=0):
            raise MeasureError(f"{path}: the deck measured {name} = {m[name]:g} V, not {level:g} V")
    if m["side"] not in (1, -1):
        raise MeasureError(f"{path}: side is {m['side']:g}, not 1 or -1")

    figures = {"in_5ms_mv": 1e3 * m["in_at_check"], "vint_5ms_mv": 1e3 * m["vint_at_check"]}
    problems = []
    if abs(m["in_at_check"]) > IN_LIMIT_V or abs(m["vint_at_check"]) > VINT_LIMIT_V:
        problems.append(f"loop not recovered at 5 ms: in {1e3 * m['in_at_check']:.3f} mV from vin, "
                        f"vint {1e3 * m['vint_at_check']:.1f} mV from vmid")

    # A last crossing is an exit only if the node ends inside its band.
    if m["vint_final"] <= OVERLOAD_V:
        figures["slew"] = 1e3 * (m["overload_exit"] - m["step"])
    if m["in_final"] <= IN_LIMIT_V and m["vint_final"] <= VINT_LIMIT_V:
        figures["recovery"] = 1e3 * (max(m["in_exit"], m["vint_exit"]) - m["step"])
        figures["tail"] = figures["recovery"] - figures["slew"]
    else:
        problems.append(f"loop not recovered at the end of the run: in {1e3 * m['in_final']:.3f} mV from vin, "
                        f"vint {1e3 * m['vint_final']:.1f} mV from vmid")

    # swing past vmid away from the overload, after leaving it
    ring = -m["swing_low"] if m["side"] > 0 else m["swing_high"]
    figures["ring_mv"] = 1e3 * ring
    if ring > OVERLOAD_V:
        problems.append(f"vint entered the opposite overload, {1e3 * ring:.0f} mV past vmid")
    figures["settle_pp_mv"] = 1e3 * m["vint_late_pp"]

    figures["outdc_min"], figures["outdc_max"] = m["outdc_low"], m["outdc_high"]
    if m["outdc_floor"] < -OUTDC_FLOOR_V:
        problems.append(f"outdc fell {-1e3 * m['outdc_floor']:.0f} mV below vin")
    if m["outdc_high"] > m["supply"] - OUTDC_CEILING_V:
        problems.append(f"outdc rose to {m['outdc_high']:.3f} V, less than {OUTDC_CEILING_V:g} V below vdd")
    return figures, problems


def _verdict(figures, problems):
    """The figures, or MeasureError with every reason and the figures that were found."""
    if problems:
        found = ", ".join(f"{name} {value:.4g}" for name, value in figures.items())
        raise MeasureError("; ".join(problems) + f" (measured: {found})")
    return figures


def settle(folder):
    """Output error from 5 ms after a DC step, and the loop's recovery in ms.

    recovery runs from the start of the step until in stays within 1 mV of vin
    and vint within 50 mV of vmid, slew until vint leaves its overload for the
    last time, and tail is the rest. A loop that is not back by 5 ms voids the
    run, because out alone reads settled while vint is pinned.
    """
    m, path = _measures(folder, RECOVERY_MEASURES + ("out_late_error",))
    figures, problems = _recovery(m, path)
    figures["error_5ms"] = 1e3 * m["out_late_error"]
    return _verdict(figures, problems)


def flash(folder):
    """Loop recovery after a photocurrent flash, timed from the start of its falling edge.

    As for settle, and the run is also void where vint enters the falling
    edge's overload during the flash. flash_low_mv is the largest excursion of
    vint past vmid towards that overload before the falling edge.
    """
    m, path = _measures(folder, RECOVERY_MEASURES + ("flash_high", "flash_low"))
    figures, problems = _recovery(m, path)
    excursion = m["flash_high"] if m["side"] > 0 else -m["flash_low"]
    figures["flash_low_mv"] = 1e3 * excursion
    if excursion > OVERLOAD_V:
        problems.append(f"vint entered the overload during the flash, {1e3 * excursion:.0f} mV past vmid")
    return _verdict(figures, problems)


def power(folder):
    table, path = _table(folder, "tran.data")
    time = column(table, "time", path)
    start = _parameter(folder, "average_from")
    return {"supply": 1e3 * measure.window_mean(time, column(table, "power", path), start, time[-1])}


def startup(folder):
    """Time until every bias line, vin and vmid are within tolerance of the working point.

    A run from a 10 us ramp (tran.data) is timed from the start of the ramp, a
    run from a slow ramp (slow_ramp.data) from the end of its ramp. Where the
    run also holds in and vint, loop_time is the time until in is within 1 mV
    of vin and vint within 50 mV of vmid, so that the whole TIA has started.
    """
    op, op_path = _table(folder, "op.data", rows=1)
    tolerances = {}
    for name in op:
        if name.startswith("nbias"):
            tolerances[name] = abs(float(op[name][0])) * _parameter(folder, "line_tolerance")
        elif name in ("vin", "vmid"):
            tolerances[name] = abs(float(op[name][0])) * _parameter(folder, "tolerance")
    if not tolerances:
        raise MeasureError(f"{op_path}: no bias line, vin or vmid column")
    runs = [(run, figure) for run, figure in (("tran.data", "time"), ("slow_ramp.data", "time_slow_ramp")) if Path(folder, run).is_file()]
    if not runs:
        raise MeasureError(f"{folder}: neither tran.data nor slow_ramp.data")
    figures = {}
    for run, figure in runs:
        table, path = _table(folder, run)
        start = _parameter(folder, "ramp_end") if figure == "time_slow_ramp" else 0.0
        signals = {name: column(table, name, path) for name in tolerances}
        targets = {name: float(op[name][0]) for name in tolerances}
        figures[figure] = 1e6 * measure.settling_time(column(table, "time", path), signals, targets, tolerances, start)
        if "in" in table and "vint" in table:
            errors = {"in": table["in"] - column(table, "vin", path), "vint": table["vint"] - column(table, "vmid", path)}
            limits = {"in": IN_LIMIT_V, "vint": VINT_LIMIT_V}
            figures["loop_" + figure] = 1e6 * measure.settling_time(column(table, "time", path), errors, {"in": 0.0, "vint": 0.0}, limits, start)
    return figures


def mepr(folder):
    table, path = _table(folder, "drop.data")
    current, drop = column(table, "current", path), column(table, "drop", path)
    order = np.argsort(current)
    current, drop = current[order], drop[order]
    test = _parameter(folder, "idc")
    figures = {
        "chord": float(np.interp(test, current, drop)),
        "rdc_0": measure.slope(current, drop, 0.0) / 1e6,
        "rdc": measure.slope(current, drop, test) / 1e6,
    }
    for name, figure in (("noise.data", "in_100k"), ("noise_zero.data", "in_100k_0")):
        table, path = _table(folder, name)
        density = measure.spot_noise(column(table, "frequency", path), column(table, "inoise", path), REFERENCE_HZ)
        figures[figure] = density * 1e15
    return figures


def swing(folder):
    table, path = _table(folder, "tran.data")
    time = column(table, "time", path)
    frequency, start = _parameter(folder, "frequency"), _parameter(folder, "start")
    periods = round((time[-1] - start) * frequency)
    return {
        "thd": measure.harmonic_distortion(time, column(table, "out", path), frequency, start, periods),
        "vint_peak": float(np.max(np.abs(column(table, "vint", path)[time >= start] - np.mean(column(table, "vint", path)[time >= start])))),
    }


def dac_codes(folder):
    """Output and supply current of the DAC at codes 0 to 255, in A, from the deck's table in any order of code."""
    table, path = _table(folder, "dac.data", rows=DAC_CODES)
    code = column(table, "code", path)
    order = np.argsort(code)
    if code.size != DAC_CODES or not np.array_equal(code[order], np.arange(DAC_CODES)):
        raise MeasureError(f"{path}: codes are not 0 to {DAC_CODES - 1}, one a row")
    output, supply = column(table, "iout", path)[order], column(table, "isupply", path)[order]
    for name, values in (("iout", output), ("isupply", supply)):
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{path}: {name} holds a value that is not finite")
    return output, supply


def dac(folder):
    """Endpoint LSB, largest DNL and INL, smallest step, supply and nominal output of the tuning DAC."""
    output, supply = dac_codes(folder)
    lsb, dnl, inl = measure.dac_linearity(output)
    return {
        "lsb": lsb * 1e9,
        "dnl": float(np.max(np.abs(dnl))),
        "inl": float(np.max(np.abs(inl))),
        "min_step": float(np.min(dnl + 1.0)),
        "supply_ua": float(np.max(supply)) * 1e6,
        "nominal_ua": float(output[DAC_NOMINAL]) * 1e6,
        "range": float(output[-1] / output[DAC_NOMINAL]),
    }


BENCHES = {"ac": ac, "noise": noise, "stability": stability, "psrr": psrr, "pulse": pulse, "settle": settle, "flash": flash, "power": power, "startup": startup, "mepr": mepr, "swing": swing, "dac": dac}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m eletia.post {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        simulator_log(Path(folder, "run.log"))
        figures = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
