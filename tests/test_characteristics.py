"""Short tests of the datasheet's table of characteristics (docs/characteristics.py).

The case files in tests/cases/characteristics are written by hand in the format of
signoff's values.csv.
"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "docs"))
import characteristics as ch  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "characteristics")


def values(name):
    return ch.read_values(os.path.join(CASES, name))


def test_summary_known_answer():
    v = values("values_ok.csv")
    assert ch.summary(v["noise"]) == (213.2, 235.2, 280.8)
    # no tt value for a row run only at ss corners
    assert ch.summary(v["settling"]) == (0.565, None, 0.747)


def test_summary_picks_least_and_greatest_in_both_orders():
    a = [("x", -3.4, "mV"), ("y", 9.2, "mV")]
    assert ch.summary(a) == (-3.4, None, 9.2)
    assert ch.summary(a[::-1]) == (-3.4, None, 9.2)


def test_summary_typ_of_a_row_with_parameters():
    # a row's `at` gives places such as "tt range=1.0"; Typ is its tt run, and a place
    # that merely contains "tt" (ss_hot) is not
    a = [("ss_hot range=1.0", 80.1, "deg"), ("tt range=1.0", 78.5, "deg"), ("ff_hot range=1.0", 77.0, "deg")]
    assert ch.summary(a) == (77.0, 78.5, 80.1)
    assert ch.summary(a[::-1]) == (77.0, 78.5, 80.1)


def test_limit_text():
    assert ch.limit_text({"min": -1.0, "max": 1.0}) == "-1 to 1"
    assert ch.limit_text({"max": 300}) == "<= 300"
    assert ch.limit_text({"min": 55}) == ">= 55"
    assert ch.limit_text({}) == "reported"


def test_table_fails_on_a_missing_row():
    v = values("values_ok.csv")
    specs = ch.read_limits([os.path.join(os.path.dirname(__file__), "..", "signoff",
                                         "pisco.limits.toml")])
    with pytest.raises(ch.TableError, match="no value for row function"):
        ch.table(v, specs)


@pytest.mark.parametrize("name, match", [("values_garbled.csv", "not a number"),
                                         ("values_units.csv", "more than one unit"),
                                         ("none.csv", "no values file")])
def test_read_values_refuses_garbled_input(name, match):
    with pytest.raises(ch.TableError, match=match):
        values(name)
