"""Behavioural ECCII against the transistor schematic"""

import cmath
import concurrent.futures
import math
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, load_script
from sanlyx import datasheet, ngspice
from sanlyx.analysis import k_bench

SOURCE = ROOT / "veriloga" / "eccii.va"
PAGE = ROOT / "doc" / "eccii.rst"
CELLS = ("hv_npair", "hv_ppair", "gain_quad", "eccii")


script = load_script(ROOT / "veriloga" / "make_eccii.py")


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH")
    target = tmp_path_factory.mktemp("osdi") / "eccii.osdi"
    subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], check=True, capture_output=True, timeout=120)
    return target


def wrapper(osdi_path):
    cells = "\n".join([".model eccii_model eccii_va polarity=1",
                       ".subckt eccii y x z ia1 ia2 ib if vdd vss",
                       "n1 y x z ia1 ia2 ib if vdd vss eccii_model",
                       ".ends eccii"])
    return cells, [".control", f"pre_osdi {osdi_path}", ".endc"]


def test_committed_model_is_what_the_script_writes():
    found = script.parameters(PAGE)
    assert SOURCE.read_text() == script.TEMPLATE.format(**found)


def test_parameters_come_from_the_tt_lines():
    found = script.parameters(PAGE)
    print(found)
    assert found["r_x"] == pytest.approx(float(datasheet.read_page(PAGE, "eccii_r_x")[0]["greatest (ohm)"]))
    assert found["tau0"] == pytest.approx(39.9482e-9, rel=1e-3)
    assert found["i_qk"] == pytest.approx((416.42e-6 - 160.353e-6) / 2, rel=1e-4)


def test_a_missing_row_fails(tmp_path):
    page = tmp_path / "eccii.rst"
    page.write_text(PAGE.read_text().replace("Row eccii_c_x\n", "Row eccii_cx\n"))
    with pytest.raises(ValueError, match="eccii_c_x"):
        script.parameters(page)


def test_k_follows_the_transistor_schematic(tmp_path, osdi):
    transistor = "\n".join((ROOT / "cells" / f"{name}.spice").read_text() for name in CELLS)
    cells, preamble = wrapper(osdi)
    ratios = (0.5, 1.0, 2.0)
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        plain = dict(zip(ratios, pool.map(lambda kratio: k_bench.simulated_k(
            tmp_path / f"transistor_{kratio:g}", transistor, kratio), ratios)))
    for kratio in ratios:
        behavioural = k_bench.simulated_k(tmp_path / f"va_{kratio:g}", cells, kratio, preamble=preamble)
        print(f"kratio {kratio:g}: k {behavioural:.6f} behavioural, {plain[kratio]:.6f} transistor")
        assert behavioural == pytest.approx(plain[kratio], rel=5e-3)


AC_DECK = """* behavioural ECCII, r_x and tau at tt
.control
pre_osdi {osdi}
.endc
.model eccii_model eccii_va polarity=1
vdd vdd 0 3.3
vcm vcm 0 1.65
iia1 vdd ia1 25u
iia2 vdd ia2 25u
iif vdd if 25u
iib ib 0 50u
* tau: Y driven, X into 25 kOhm, Z into a 0 V sense
n1 y x z ia1 ia2 ib if vdd 0 eccii_model
vy y vcm dc 0 ac 1
rx x xs 25k
vsx xs vcm 0
vsz z zs 0
vzs zs vcm 0
* r_x: 1 A of AC into X, Y at VCM
n2 y2 x2 z2 ia1b ia2b ibb ifb vdd 0 eccii_model
iia1b vdd ia1b 25u
iia2b vdd ia2b 25u
iifb vdd ifb 25u
iibb ibb 0 50u
vy2 y2 vcm 0
ix2 0 x2 dc 0 ac 1
vz2 z2 vcm 0
.control
ac lin 1 150k 150k
let ratio = i(vsz) / i(vsx)
print real(ratio) imag(ratio)
ac dec 20 1k 500k
let zx = mag(v(x2))
meas ac r_x max zx from=1k to=500k
echo "r_x_ohm = $&r_x"
.endc
.end
"""


def test_r_x_and_tau_follow_the_extracted_figures_of_the_datasheet(tmp_path, osdi):
    # The model's parameters come from the same tt rows, so this checks the model's own equations only. With bench
    # eccii_ac at tt on the model and on the transistor schematic (2026-12-26) the model's tau of -1.9 ns missed
    # the schematic's -20.1 ns while r_x agreed within 1.4 %: tau is a small difference of two larger delays, which
    # the layout's capacitance shifts. A test against the schematic's own tau is not written
    deck = tmp_path / "ac.sp"
    deck.write_text(AC_DECK.format(osdi=osdi))
    printed = ngspice.run(deck, tmp_path)
    real = float(re.search(r"real\(ratio\)\s*=\s*(\S+)", printed)[1])
    imag = float(re.search(r"imag\(ratio\)\s*=\s*(\S+)", printed)[1])
    r_x = float(re.search(r"r_x_ohm\s*=\s*(\S+)", printed)[1])
    tau = -cmath.phase(complex(real, imag)) / (2 * math.pi * 150e3)
    transistor_tau = float(datasheet.read_page(PAGE, "eccii_tau")[0]["least (ns)"]) * 1e-9
    transistor_r_x = float(datasheet.read_page(PAGE, "eccii_r_x")[0]["greatest (ohm)"])
    print(f"tau {tau * 1e9:.3f} ns against {transistor_tau * 1e9:.3f}, r_x {r_x:.2f} ohm against {transistor_r_x:.2f}")
    assert tau == pytest.approx(transistor_tau, rel=0.1)
    assert r_x == pytest.approx(transistor_r_x, rel=0.1)
    # i_z / i_x is k = 1 at 150 kHz to within the phase
    assert abs(complex(real, imag)) == pytest.approx(1.0, rel=0.01)


def ac_figures(printed: str) -> tuple[float, float]:
    """tau in s and r_x in ohm from what AC_DECK prints."""
    real = float(re.search(r"real\(ratio\)\s*=\s*(\S+)", printed)[1])
    imag = float(re.search(r"imag\(ratio\)\s*=\s*(\S+)", printed)[1])
    r_x = float(re.search(r"r_x_ohm\s*=\s*(\S+)", printed)[1])
    return -cmath.phase(complex(real, imag)) / (2 * math.pi * 150e3), r_x


def test_r_x_and_tau_follow_the_extracted_cell(tmp_path, osdi):
    # The model's parameters come from the datasheet's figures of the extracted layout, so it is held against the
    # netlist that make pex extracts from that layout, in the same deck with each model in turn
    extracted = ROOT / "build" / "pex" / "corner" / "eccii.spice"
    if not extracted.is_file():
        pytest.fail(f"{extracted} is missing; run make pex first")
    libraries = "\n".join(k_bench.tt_libraries())
    transistor = AC_DECK.replace(".control\npre_osdi {osdi}\n.endc\n.model eccii_model eccii_va polarity=1\n",
                                 f"{libraries}\n.option reltol=1e-5\n.temp 27\n.include {extracted}\n")
    transistor = re.sub(r"^n(\d) (.*) eccii_model$", r"xdut\1 \2 eccii", transistor, flags=re.M)
    results = {}
    for name, text in (("extracted", transistor), ("model", AC_DECK.format(osdi=osdi))):
        deck = tmp_path / name / "ac.sp"
        deck.parent.mkdir()
        deck.write_text(text)
        results[name] = ac_figures(ngspice.run(deck, deck.parent, timeout=600))
    (tau_t, r_x_t), (tau_m, r_x_m) = results["extracted"], results["model"]
    print(f"tau {tau_m * 1e9:.3f} ns model against {tau_t * 1e9:.3f} ns extracted, "
          f"r_x {r_x_m:.2f} against {r_x_t:.2f} ohm")
    assert tau_m == pytest.approx(tau_t, rel=0.1)
    assert r_x_m == pytest.approx(r_x_t, rel=0.1)
