# -----------------------------------------------------------------------------
# test_trim.py  Known answers of the trim search and its readers
# -----------------------------------------------------------------------------

import math

import pytest

from eletia import trim
from eletia.measure import MeasureError

SLOPE = 0.4


def chord(ratio, slope=SLOPE):
    """Chord of an ideal weak-inversion chain at I/Is = ratio."""
    return -slope * math.log1p(-ratio)


# -----------------------------------------------------------------------------
# Search arithmetic
# -----------------------------------------------------------------------------

def test_chord_variable_known_answer():
    assert trim.chord_variable(SLOPE * math.log(2), SLOPE) == pytest.approx(math.log(2), rel=1e-12)


def test_chord_variable_rejects_no_chord():
    with pytest.raises(MeasureError):
        trim.chord_variable(0.0, SLOPE)


def test_next_code_secant_lands_on_the_ideal_code():
    # Is in proportion to the code: I/Is = 50 / code at 1 uA
    target = chord(0.25)
    assert trim.next_code(150, chord(50 / 150), target, previous=(100, chord(0.5)), slope=SLOPE) == 200
    assert trim.next_code(100, chord(0.5), target, previous=(150, chord(50 / 150)), slope=SLOPE) == 200


def test_next_code_goes_down_when_the_chord_is_short():
    target = chord(0.5)
    assert trim.next_code(200, chord(0.25), target, previous=(150, chord(50 / 150)), slope=SLOPE) == 100


def test_next_code_stays_in_the_range():
    assert trim.next_code(250, chord(0.99), chord(0.01), slope=SLOPE) == trim.FULL_SCALE
    assert trim.next_code(2, chord(0.01), chord(0.99), slope=SLOPE) == 1


def test_bracket_and_nearest():
    points = {76: 0.4947, 77: 0.4858, 78: 0.4770}
    low = trim.bracket(points, 0.48)
    assert low == 77
    assert trim.nearest({low: points[low], low + 1: points[low + 1]}, 0.48) == 78
    assert trim.nearest({78: 0.4770, 77: 0.4858}, 0.484) == 77
    assert trim.bracket({76: 0.4947, 78: 0.4770}, 0.48) is None


def test_nearest_needs_a_point():
    with pytest.raises(MeasureError):
        trim.nearest({})


# -----------------------------------------------------------------------------
# Noise sum and drivers
# -----------------------------------------------------------------------------


def test_device_totals_drop_generators():
    values = {"onoise_spectrum": 5.0, "onoise_n.xdut.xm1.nsg13_hv_pmos": 3.0,
              "onoise_n.xdut.xm1.nsg13_hv_pmos_flicker": 2.0, "onoise_r.xdut.r1": 4.0,
              "onoise_r.xdut.r1_thermal": 4.0, "onoise_dpd": 0.0, "onoise_dpd_id": 0.0}
    assert trim.device_totals(values) == {"n.xdut.xm1.nsg13_hv_pmos": 3.0, "r.xdut.r1": 4.0, "dpd": 0.0}


def test_stepped_drivers_change_only_the_bits_that_differ():
    lines = trim.stepped_drivers(77, 78, 1e-4)
    sources = {line.split()[0]: line for line in lines if line.startswith("V")}
    assert len(sources) == 8
    # 77 = 0b1001101, 78 = 0b1001110
    assert "{1*vdd} 0.0001 {1*vdd} 0.00010001 {0*vdd}" in sources["Vcode0"]
    assert "{0*vdd} 0.0001 {0*vdd} 0.00010001 {1*vdd}" in sources["Vcode1"]
    assert "{1*vdd} 0.0001 {1*vdd} 0.00010001 {1*vdd}" in sources["Vcode6"]
    assert "{0*vdd} 0.0001 {0*vdd} 0.00010001 {0*vdd}" in sources["Vcode7"]
