"""Delay study and the hand-analysis page"""

import pytest
import sympy

from conftest import ROOT, load_script
from sanlyx.analysis import symbolic as sy

R, C = 25e3, 44.0e-12

script = load_script(ROOT / "benches" / "hand_analysis.py")


@pytest.fixture(scope="module", params=list(sy.DELAYS))
def delayed(request):
    return sy.delayed(request.param)


def test_lead_resistors_are_2_tau_over_c1_and_tau_over_c2(delayed):
    leads = sy.lead_resistors(delayed)
    e = sy.element_symbols()
    assert sympy.simplify(leads["C1"] - 2 * sy.tau / e["C1"]) == 0
    assert sympy.simplify(leads["C2"] - sy.tau / e["C2"]) == 0


@pytest.mark.parametrize("mode", [1, 4, 7])
@pytest.mark.parametrize("delay", [-14.93e-9, 10e-9])
def test_shifts_match_the_first_order_rule(delayed, mode, delay):
    # f0 moves by tau / (R C) and Q by (3 k_b0 - 1) tau / (R C), worked by hand from D(s) with k (1 - s tau)
    k = sy.k_of_mode(mode)
    found = sy.delay_shift(delayed, k, R, C, delay)
    unit = delay / (R * C)
    print(f"mode {mode}, tau {delay * 1e9:g} ns: {found}")
    assert found.f0_pct == pytest.approx(100 * unit, rel=1e-9)
    assert found.q_pct == pytest.approx(100 * (3 * k[7] - 1) * unit, rel=1e-9)
    cancelled = sy.delay_shift(delayed, k, R, C, delay, {"C1": 2 * delay / C, "C2": delay / C})
    assert abs(cancelled.f0_pct) < 1e-9 and abs(cancelled.q_pct) < 1e-9


def test_a_lead_on_one_node_only_leaves_a_shift(delayed):
    delay = 10e-9
    found = sy.delay_shift(delayed, sy.k_of_mode(1), R, C, delay, {"C1": 2 * delay / C})
    assert abs(found.q_pct) > 0.1


def test_unknown_delay_form_is_refused():
    with pytest.raises(ValueError, match="delay form"):
        sy.delayed("step")


def test_datasheet_tau_is_read_for_both_polarities():
    taus = script.datasheet_tau(ROOT / "doc" / "eccii.rst")
    assert set(taus) == {"ECCII+", "ECCII-"}
    for values in taus.values():
        assert set(values) == set(script.CORNERS)
        assert all(-100e-9 < value < 100e-9 for value in values.values())


def test_a_missing_datasheet_row_or_corner_fails(tmp_path):
    text = (ROOT / "doc" / "eccii.rst").read_text()
    with pytest.raises(ValueError, match="no such file"):
        script.datasheet_tau(tmp_path / "missing.rst")
    broken = tmp_path / "no_row.rst"
    broken.write_text(text.replace("Row eccii_minus_tau\n", "Row eccii_minus_tau_old\n"))
    with pytest.raises(ValueError, match="no section for row eccii_minus_tau"):
        script.datasheet_tau(broken)
    start = text.index("Row eccii_tau\n")
    corner = text.index("   * - slow_hot\n", start)
    garbled = tmp_path / "garbled.rst"
    # The value under the corner, whatever its sign, made unreadable
    value = text.index("     - ", corner + len("   * - slow_hot\n"))
    garbled.write_text(text[:value] + "     - x" + text[value + len("     - "):])
    with pytest.raises(ValueError, match="slow_hot reads"):
        script.datasheet_tau(garbled)
    dropped = tmp_path / "dropped.rst"
    dropped.write_text(text[:corner] + text[corner:].replace("   * - slow_hot\n", "   * - slowhot\n", 1))
    with pytest.raises(ValueError, match="no value at slow_hot"):
        script.datasheet_tau(dropped)


def test_committed_page_is_what_the_script_writes():
    taus = script.datasheet_tau(ROOT / "doc" / "eccii.rst")
    assert (ROOT / "doc" / "hand_analysis.rst").read_text() == script.render(taus)



@pytest.mark.parametrize("signs, words", [((1, 1, 1, 1, 1), "positive at every corner"),
                                          ((-1, 1, 1, 1, -1), "phase lead, at tt, fast_hot")])
def test_page_words_the_sign_of_tau_from_the_figures(signs, words):
    values = {corner: sign * 10e-9 for corner, sign in zip(script.CORNERS, signs)}
    text = script.render({"ECCII+": values, "ECCII-": values})
    assert words in text
