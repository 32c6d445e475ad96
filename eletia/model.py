# -----------------------------------------------------------------------------
# model.py  Transimpedance and input noise of the eletia TIA
# -----------------------------------------------------------------------------
"""Small-signal model of the integrator-differentiator TIA.

Node in carries the photocurrent, the photodiode and wire capacitance Cp, the
integrator capacitor Ci to vint, and the MEPR, taken as a conductance G_m to
outdc with its own capacitance in Cp. The OTA drives vint = -A(v_in - v_inp),
the servo drives outdc = H_s vint, and the differentiator drives
out = -(Zf/Zin) vint, closed around its opamp's gain A_d.

KCL at node in gives the integrator's transfer

    vint / I_ph = A / D,   D = jw(Cp + Ci) + G_m + A (jw Ci + G_m H_s)

which is 1/(jw Ci) in the band, and the lower cutoff where jw Ci meets
G_m H_s, that is the servo loop of G_m, gamma = C1/C2, Ci and the Ra zero,
all of which H_s carries. Every noise source is referred to node in as the
current that gives the same vint.
"""

from dataclasses import dataclass

import numpy as np

from eletia import measure
from eletia.measure import MeasureError

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19


# -----------------------------------------------------------------------------
# Parameters from the block runs
# -----------------------------------------------------------------------------

@dataclass
class Blocks:
    """One corner's block figures. Responses are complex arrays on frequency."""

    temperature:  float          # K
    elements:     int            # MEPR elements in series
    current:      float          # MEPR test current, A
    frequency:    np.ndarray     # grid of the responses and spectra, Hz
    ota_gain:     np.ndarray     # A, integrator OTA open loop
    diff_gain:    np.ndarray     # A_d, differentiator opamp open loop
    y_input:      np.ndarray     # 1/Zin, Cd with Rs
    y_feedback:   np.ndarray     # 1/Zf, Rd with Cf
    y_mepr:       np.ndarray     # MEPR admittance at a, b at ac ground, at the test current
    servo:        np.ndarray     # H_s, outdc over vint
    c_integrator: float          # Ci, F
    c_source:     float          # photodiode, wires and OTA input on node in, F
    e_ota:        np.ndarray     # OTA follower noise with the reference's vin, V/rtHz
    e_diff:       np.ndarray     # differentiator opamp follower noise with vmid, V/rtHz
    e_servo:      np.ndarray     # servo output noise, V/rtHz
    chord_current: np.ndarray    # MEPR sweep, A
    chord_drop:   np.ndarray     # MEPR sweep, V
    swing:        float          # integrator amplitude about vmid before it clips, V

    def conductance(self, current):
        """Small-signal conductance dI/dV of the chain at a DC current, from the sweep."""
        order = np.argsort(self.chord_current)
        current_axis, drop = self.chord_current[order], self.chord_drop[order]
        resistance = measure.slope(current_axis, drop, current)
        if resistance <= 0:
            raise MeasureError(f"MEPR sweep: no positive resistance at {current:g} A")
        return 1.0 / resistance


def _omega(blocks):
    return 2 * np.pi * blocks.frequency


def _mepr_branch(blocks, current):
    """G_m and the MEPR's own capacitance at a, scaled to the DC current.

    The admittance was run at the test current only, so its real part is
    scaled by the sweep's conductance at the other current.
    """
    scale = blocks.conductance(current) / blocks.conductance(blocks.current)
    return blocks.y_mepr.real * scale, blocks.y_mepr.imag / _omega(blocks)


def input_capacitance(blocks, frequency=100e3):
    """Cp at one frequency, every capacitance on node in other than Ci."""
    _, c_mepr = _mepr_branch(blocks, blocks.current)
    return blocks.c_source + float(np.interp(np.log(frequency), np.log(blocks.frequency), c_mepr))


# -----------------------------------------------------------------------------
# Transfer
# -----------------------------------------------------------------------------

def integrator(blocks, current=None):
    """vint / I_ph in Ohm, complex, on the block grid."""
    current = blocks.current if current is None else current
    w = _omega(blocks)
    g_m, c_mepr = _mepr_branch(blocks, current)
    c_p = blocks.c_source + c_mepr
    a = blocks.ota_gain
    d = 1j * w * (c_p + blocks.c_integrator) + g_m + a * (1j * w * blocks.c_integrator + g_m * blocks.servo)
    return a / d


def differentiator(blocks):
    """out / vint, complex: -(Zf/Zin) closed around A_d."""
    ratio = blocks.y_input / blocks.y_feedback
    return -ratio / (1 + (1 + ratio) / blocks.diff_gain)


def transimpedance(blocks, current=None):
    """out / I_ph in Ohm, complex."""
    return differentiator(blocks) * integrator(blocks, current)


# -----------------------------------------------------------------------------
# Input noise
# -----------------------------------------------------------------------------

def noise_terms(blocks, current=None):
    """Input-referred noise densities in A/rtHz on the block grid, by source.

    mepr_shot     2qI/N of the chain
    mepr_thermal  4kT G of the chain's small-signal conductance
    ota           OTA and vin noise on (Cp + Ci) and G_m
    servo         outdc noise through G_m
    rd            thermal noise of Zf, Rd in parallel with Cf
    rs            thermal noise of Zin, Rs in series with Cd
    diff          differentiator opamp and vmid, at noise gain 1 + Zf/Zin
    """
    current = blocks.current if current is None else current
    kt4 = 4 * BOLTZMANN * blocks.temperature
    w = _omega(blocks)
    g_dc = blocks.conductance(current)
    g_m, c_mepr = _mepr_branch(blocks, current)
    c_p = blocks.c_source + c_mepr
    z_int = np.abs(integrator(blocks, current))
    ratio = blocks.y_input / blocks.y_feedback
    ones = np.ones_like(w)
    return {
        "mepr_shot":    np.sqrt(2 * CHARGE * current / blocks.elements) * ones,
        "mepr_thermal": np.sqrt(kt4 * g_dc) * ones,
        "ota":          blocks.e_ota * np.abs(1j * w * (c_p + blocks.c_integrator) + g_m),
        "servo":        blocks.e_servo * np.abs(g_m),
        "rd":           np.sqrt(kt4 * blocks.y_feedback.real) / np.abs(blocks.y_input) / z_int,
        "rs":           np.sqrt(kt4 * (1 / blocks.y_input).real) / z_int,
        "diff":         blocks.e_diff * np.abs(1 + 1 / ratio) / z_int,
    }


def input_noise(blocks, current=None):
    """Total input-referred density in A/rtHz, the root sum of squares of the terms."""
    terms = noise_terms(blocks, current)
    return np.sqrt(sum(np.square(term) for term in terms.values()))


def at(blocks, values, frequency):
    """A real positive curve of the model at one frequency."""
    return measure.log_interpolate(blocks.frequency, values, frequency)


# -----------------------------------------------------------------------------
# Dynamic range
# -----------------------------------------------------------------------------

def band(blocks):
    """Lower and upper -3 dB frequencies of |Zt| about 100 kHz."""
    return measure.cutoffs(blocks.frequency, np.abs(transimpedance(blocks)), 100e3)


def rms_noise(blocks, low, high):
    """Input noise current in A rms between two frequencies."""
    f = blocks.frequency
    inside = (f > low) & (f < high)
    grid = np.concatenate(([low], f[inside], [high]))
    density = np.exp(np.interp(np.log(grid), np.log(f), np.log(input_noise(blocks))))
    return float(np.sqrt(np.trapezoid(np.square(density), grid)))


def dynamic_range(blocks):
    """Swing-limited dynamic range in dB on the block grid.

    The largest sine current at each frequency that keeps vint within its
    swing, in rms, over the rms input noise in the band.
    """
    low, high = band(blocks)
    largest = blocks.swing / np.abs(integrator(blocks)) / np.sqrt(2)
    return 20 * np.log10(largest / rms_noise(blocks, low, high))
