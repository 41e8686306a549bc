import pytest

from gotif.corners import rewrite

HEADER = """* ss_cold
.lib /kit/cornerMOSlv.lib mos_ss
.lib /kit/cornerRES.lib res_wcs
.lib /kit/cornerCAP.lib cap_wcs
.lib /kit/cornerHBT.lib hbt_wcs
.option seed=1 method=gear
.temp 0
.param vdd=1.08
.param iref=4.15e-06
"""


def test_supply_crossing():
    text = rewrite(HEADER, vdd=1.32)
    assert ".param vdd=1.32\n" in text
    assert ".temp 0\n" in text and ".param iref=4.15e-06\n" in text


def test_passives_against_transistors():
    text = rewrite(HEADER, passives="bcs", iref=5.08e-6)
    assert ".lib /kit/cornerRES.lib res_bcs\n" in text
    assert ".lib /kit/cornerCAP.lib cap_bcs\n" in text
    assert ".lib /kit/cornerHBT.lib hbt_bcs\n" in text
    assert ".lib /kit/cornerMOSlv.lib mos_ss\n" in text
    assert ".param iref=5.08e-06\n" in text


def test_temperature():
    assert ".temp 85\n" in rewrite(HEADER, temp=85)


def test_unknown_passive_corner_fails():
    with pytest.raises(ValueError):
        rewrite(HEADER, passives="typ")


def test_header_without_the_line_fails():
    with pytest.raises(ValueError):
        rewrite(HEADER.replace(".param vdd=1.08\n", ""), vdd=1.32)
    with pytest.raises(ValueError):
        rewrite(HEADER.replace(".lib /kit/cornerCAP.lib cap_wcs\n", ""), passives="bcs")


def test_deck_repeats_its_parameters():
    deck = HEADER + ".control\n.endc\n.param iref=4.15e-06\n"
    text = rewrite(deck, iref=5.08e-6, deck=True)
    assert text.count(".param iref=5.08e-06\n") == 2


def test_deck_copies_must_agree():
    deck = HEADER + ".param iref=1e-06\n"
    with pytest.raises(ValueError):
        rewrite(deck, iref=5.08e-6, deck=True)
