"""ngspice runner"""

import pytest

from sanlyx import ngspice


def test_a_good_deck_prints_its_result(tmp_path):
    deck = tmp_path / "divider.cir"
    deck.write_text("* divider\nV1 a 0 2\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n")
    output = ngspice.run(deck)
    print(output.strip().splitlines()[-1])
    assert "v(b) = 1.000000e+00" in output
    assert (tmp_path / ".spiceinit").is_file() and (tmp_path / "divider.log").is_file()


def test_a_garbled_deck_fails(tmp_path):
    deck = tmp_path / "garbled.cir"
    deck.write_text("* garbled\nR1 a 0 notanumber\nXU1 a b nosuchsubcircuit\n.control\nop\n.endc\n.end\n")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        ngspice.run(deck)


def test_a_missing_deck_fails(tmp_path):
    with pytest.raises(RuntimeError):
        ngspice.run(tmp_path / "missing.cir")
