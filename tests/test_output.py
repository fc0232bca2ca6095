"""Tests of the strict reader of ngspice figures."""

import pytest

from medwell.output import OutputError, read_figures

NAMES = ("ron_a_ohm", "ron_b_ohm")
GOOD = "Doing analysis at TEMP = 27.000000\nron_a_ohm = 2.5\nron_b_ohm = 13.7\n"


def test_both_figures_in_either_order():
    assert read_figures(GOOD, NAMES) == {"ron_a_ohm": 2.5, "ron_b_ohm": 13.7}
    assert read_figures("ron_b_ohm = 13.7\nron_a_ohm = 2.5\n", NAMES) == {"ron_a_ohm": 2.5, "ron_b_ohm": 13.7}


@pytest.mark.parametrize("text, cause", [
    ("", "printed no ron_a_ohm, ron_b_ohm"),
    ("ron_a_ohm = 2.5\n", "printed no ron_b_ohm"),
    (GOOD + "ron_a_ohm = 2.6\n", "repeats ron_a_ohm"),
    (GOOD.replace("2.5", "2.5.1"), "'2.5.1' is not a number"),
    (GOOD.replace("2.5", "nan"), "nan is not finite"),
    (GOOD.replace("2.5", "inf"), "inf is not finite"),
    (GOOD.replace("ron_a_ohm = 2.5", "ron_a_ohm = 2.5 ohm"), "cannot be read"),
    (GOOD + "Error: no such vector ron_c\n", "reports an error"),
    ("Timestep too small; time = 1e-9\n" + GOOD, "reports an error"),
])
def test_bad_output_fails(text, cause):
    with pytest.raises(OutputError, match=cause):
        read_figures(text, NAMES)
