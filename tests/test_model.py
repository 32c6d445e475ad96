# -----------------------------------------------------------------------------
# test_model.py  Known-answer tests of the model and its block readers
# -----------------------------------------------------------------------------
import numpy as np
import pytest

from eletia import characterise, model
from eletia.measure import MeasureError

FREQUENCY = np.logspace(1, 7, 601)
W         = 2 * np.pi * FREQUENCY
KT4       = 4 * model.BOLTZMANN * 300.0
RD, CD, CI, CP = 250e3, 6e-12, 1.5e-12, 5e-12
G         = 1.25e-6
OTA_GBW   = 2 * np.pi * 20e6 / (1j * W)


def blocks(**changes):
    """Ideal amplifiers, Zin = Cd, Zf = Rd, a linear chain of conductance G and no servo."""
    current = np.linspace(-0.1e-6, 1.5e-6, 161)
    values = dict(
        temperature   = 300.0,
        elements      = 16,
        current       = 1e-6,
        frequency     = FREQUENCY,
        ota_gain      = 1e9 * np.ones_like(W) + 0j,
        diff_gain     = 1e9 * np.ones_like(W) + 0j,
        y_input       = 1j * W * CD,
        y_feedback    = np.ones_like(W) / RD + 0j,
        y_mepr        = G * np.ones_like(W) + 0j,
        servo         = np.zeros_like(W) + 0j,
        c_integrator  = CI,
        c_source      = CP,
        e_ota         = 10e-9 * np.ones_like(W),
        e_diff        = 20e-9 * np.ones_like(W),
        e_servo       = 40e-9 * np.ones_like(W),
        chord_current = current,
        chord_drop    = current / G,
        swing         = 0.8,
    )
    values.update(changes)
    return model.Blocks(**values)


# -----------------------------------------------------------------------------
# Transfer
# -----------------------------------------------------------------------------

def test_transimpedance_is_rd_cd_over_ci_in_the_band():
    zt = np.abs(model.transimpedance(blocks()))
    assert model.at(blocks(), zt, 100e3) == pytest.approx(RD * CD / CI, rel=1e-3)
    halved = np.abs(model.transimpedance(blocks(c_integrator=2 * CI)))
    assert model.at(blocks(), halved, 100e3) == pytest.approx(RD * CD / CI / 2, rel=1e-3)


def test_first_order_servo_sets_the_lower_cutoff():
    # a flat servo gain K closes vint = I / (jw Ci + G K), a high-pass at G K / (2 pi Ci)
    gain = 2 * np.pi * 1.5e3 * CI / G
    flat = blocks(servo=gain * np.ones_like(W) + 0j, ota_gain=OTA_GBW)
    low, high = model.band(flat)
    assert low == pytest.approx(1.5e3, rel=0.01)
    assert high > 1e6


def test_second_order_servo_at_q_one_half():
    # T = (wm/s)(1 + wz/s) with wz = wm/4 puts -3 dB at 0.777 fm
    fm = 1.95e3
    wm, wz = 2 * np.pi * fm, 2 * np.pi * fm / 4
    s = 1j * W
    servo = (wm * CI / G) * (1 + wz / s)
    low, _ = model.band(blocks(servo=servo, ota_gain=OTA_GBW))
    assert low == pytest.approx(0.777 * fm, rel=0.01)


def test_finite_ota_gain_puts_the_upper_pole_at_beta_times_gbw():
    # A = wu/s with beta = Ci/(Cp+Ci) gives the integrator's pole at beta*fu
    fu = 20e6
    servo = (2 * np.pi * 100 * CI / G) * np.ones_like(W) + 0j
    _, high = model.band(blocks(ota_gain=OTA_GBW, servo=servo))
    assert high == pytest.approx(fu * CI / (CP + CI), rel=0.03)


# -----------------------------------------------------------------------------
# Noise
# -----------------------------------------------------------------------------

def test_noise_terms_have_their_textbook_values():
    spectra = model.noise_terms(blocks())
    rs = spectra.pop("rs")
    terms = {name: model.at(blocks(), values, 100e3) for name, values in spectra.items()}
    w = 2 * np.pi * 100e3
    assert terms["mepr_shot"] == pytest.approx(np.sqrt(2 * model.CHARGE * 1e-6 / 16), rel=1e-6)
    assert terms["mepr_shot"] == pytest.approx(141.5e-15, rel=1e-3)
    assert terms["mepr_thermal"] == pytest.approx(np.sqrt(KT4 * G), rel=1e-3)
    assert terms["rd"] == pytest.approx(np.sqrt(KT4 / RD) * CI / CD, rel=1e-3)
    assert terms["ota"] == pytest.approx(10e-9 * abs(1j * w * (CP + CI) + G), rel=1e-3)
    assert terms["servo"] == pytest.approx(40e-9 * G, rel=1e-3)
    assert terms["diff"] == pytest.approx(20e-9 * abs(1 + 1j * w * RD * CD) / (w * RD * CD) * w * CI, rel=1e-3)
    assert np.all(rs == 0)


def test_total_is_the_root_sum_of_squares():
    terms = model.noise_terms(blocks())
    total = model.input_noise(blocks())
    assert np.allclose(total, np.sqrt(sum(np.square(term) for term in terms.values())))


def test_eight_elements_double_the_shot_noise_power():
    sixteen = model.at(blocks(), model.noise_terms(blocks())["mepr_shot"], 100e3)
    eight = model.at(blocks(), model.noise_terms(blocks(elements=8))["mepr_shot"], 100e3)
    assert (eight / sixteen) ** 2 == pytest.approx(2.0, rel=1e-9)


def test_zero_current_leaves_only_thermal_chain_noise():
    terms = model.noise_terms(blocks(), current=0.0)
    assert model.at(blocks(), terms["mepr_thermal"], 100e3) == pytest.approx(np.sqrt(KT4 * G), rel=1e-3)
    assert np.all(terms["mepr_shot"] == 0)


def test_conductance_follows_the_sweep_and_refuses_a_bad_one():
    current = np.linspace(0, 1.5e-6, 151)
    curved = blocks(chord_current=current, chord_drop=0.5 * np.sqrt(current * 1e6))
    # drop = 0.5 sqrt(I/1uA) gives dV/dI = 0.25 / sqrt(I uA) per uA at 1 uA
    assert curved.conductance(1e-6) == pytest.approx(1e-6 / 0.25, rel=0.01)
    with pytest.raises(MeasureError):
        blocks().conductance(5e-6)
    with pytest.raises(MeasureError):
        blocks(chord_drop=-blocks().chord_drop).conductance(1e-6)


def test_dynamic_range_rises_with_frequency_and_with_swing():
    servo = (2 * np.pi * 1e3 * CI / G) * np.ones_like(W) + 0j
    base = model.dynamic_range(blocks(servo=servo, ota_gain=OTA_GBW))
    wider = model.dynamic_range(blocks(servo=servo, ota_gain=OTA_GBW, swing=1.6))
    index = np.searchsorted(FREQUENCY, [1e5, 1e6])
    assert base[index[1]] - base[index[0]] == pytest.approx(20.0, abs=0.2)
    assert np.allclose(wider - base, 20 * np.log10(2))


# -----------------------------------------------------------------------------
# Block readers
# -----------------------------------------------------------------------------

FLAT = """.subckt mepr vdd vss a b itune
X0 n1 xe2_g n2 n2 sg13_hv_pmos w=25u l=2u
X1 a xe1_g n1 n1 sg13_hv_pmos w=25u l=2u
X2 n2 xe3_g b b sg13_hv_pmos w=25u l=2u
.ends"""

HIERARCHICAL = """.subckt mepr vdd vss a b itune
xe1 vdd vss a n1 nt mepr_element
xe2 vdd vss n1 b nt mepr_element
.ends"""


def test_element_count_in_either_netlist():
    assert characterise.element_count(characterise.subcircuit(FLAT, "mepr")) == 3
    assert characterise.element_count(characterise.subcircuit(HIERARCHICAL, "mepr")) == 2
    with pytest.raises(MeasureError):
        characterise.element_count(FLAT.replace("xe2_g", "xe5_g").splitlines())
    with pytest.raises(MeasureError):
        characterise.subcircuit(FLAT, "tia")


def test_nodesets_follow_the_netlist_names():
    flat = "\n".join(characterise.mepr_nodesets(FLAT.splitlines(), 3))
    hierarchical = "\n".join(characterise.mepr_nodesets(HIERARCHICAL.splitlines(), 2))
    assert "v(xmc.xe1_g)" in flat and "xe1.g" not in flat
    assert "v(xmc.xe1.g)" in hierarchical and "xe1_g" not in hierarchical


TOP = """.subckt tia vdd vss in itune out outdc pbias_dac
xota vdd vss vin in vint nb_ota ota_int
XCi vint in cap_cmim w=31.6u l=31.6u m=1
XCWin in vss cparasitic C=100f
XCWout out vss cparasitic C=50f
.ends"""


def test_top_level_passives_keep_ci_and_the_wire_loads_but_no_block():
    lines = characterise.top_level_passives(characterise.subcircuit(TOP, "tia"))
    assert lines[0] == ".subckt tia_passives vint in out outdc vss"
    assert [line.split()[0] for line in lines[1:-1]] == ["XCi", "XCWin", "XCWout"]
    with pytest.raises(MeasureError):
        characterise.top_level_passives(characterise.subcircuit(TOP.replace("XCi vint in", "XCi vint out"), "tia"))


def test_photodiode_lines_from_the_fixture():
    fixture = "Cpd in 0 5p\nDpd 0 in photodiode\n.model photodiode d (cjo=0.2p)\nXdut vdd 0 in itune out outdc pbias_dac tia\nCout out 0 5p\n"
    assert [line.split()[0] for line in characterise.photodiode(fixture)] == ["Cpd", "Dpd", ".model"]
    with pytest.raises(MeasureError):
        characterise.photodiode("Cout out 0 5p\n")


def test_swing_stops_where_the_gain_falls(tmp_path):
    step = np.linspace(-0.3, 0.3, 601)
    vout = np.clip(1.25 - 10 * step, 0.4, 2.6)
    rows = "\n".join(f"{a:.6e} {b:.6e}" for a, b in zip(step, vout))
    (tmp_path / "swing.data").write_text("step vout\n" + rows + "\n")
    swing, top, bottom = characterise.integrator_swing(tmp_path, vmid=1.45)
    assert top == pytest.approx(2.6, abs=0.02)
    assert bottom == pytest.approx(0.4, abs=0.02)
    assert swing == pytest.approx(1.05, abs=0.02)
    (tmp_path / "swing.data").write_text("step vout\n" + "\n".join(f"{a:.6e} {1.25 - 10 * a:.6e}" for a in step) + "\n")
    with pytest.raises(MeasureError):
        characterise.integrator_swing(tmp_path, vmid=1.45)
