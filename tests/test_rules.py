import pytest

from layout import rules


def test_line_at_its_rule_passes():
    assert rules.carries("Metal2", 1.5, 3.0) == pytest.approx(3.0)


def test_line_half_as_wide_fails():
    with pytest.raises(SystemExit, match="Metal2 0.75 um carries 1.5 mA, under 3.0 mA"):
        rules.carries("Metal2", 0.75, 3.0)


def test_top_metal_carries_more_than_metal1():
    rules.carries("TopMetal2", 1.0, 16.0)
    with pytest.raises(SystemExit):
        rules.carries("Metal1", 1.0, 16.0)


def test_cut_count_at_its_rule_passes():
    assert rules.cuts("TopVia1", 3, 4.2) == 3


def test_one_cut_short_fails():
    with pytest.raises(SystemExit, match="2 TopVia1 carry 2.8 mA, under 4.2 mA"):
        rules.cuts("TopVia1", 2, 4.2)


def test_zero_cuts_fail():
    with pytest.raises(SystemExit):
        rules.cuts("Via1", 0, 0.1)


def test_a_layer_without_a_rule_fails():
    with pytest.raises(SystemExit, match="no current rule for Metal9"):
        rules.carries("Metal9", 100.0, 1.0)
    with pytest.raises(SystemExit, match="no current rule for Cont"):
        rules.cuts("Cont", 1000, 1.0)


def test_own_table_and_label():
    table = {"Cont": 2.5}
    assert rules.cuts("Cont", 4, 10.0, table) == 4
    with pytest.raises(SystemExit, match="D_N drain: 3 Cont carry 7.5 mA"):
        rules.cuts("Cont", 3, 10.0, table, what="D_N drain")
