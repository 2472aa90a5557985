"""Tests of icdqlink.drvmeas.zq_codes, the check of the logic's ZQ codes record that the pad bench runs
on (a raised failure flag, an end-of-range code, a missing or garbled record stop it)."""
import pytest

from icdqlink import drvmeas

GOOD = {"zq_a": 13, "zq_b": 12, "zq_c": 12, "zq_d": 11, "zq_fail": 0}

def test_good_record_gives_the_four_codes_unchanged():
    assert drvmeas.zq_codes(dict(GOOD)) == {"zq_a": 13, "zq_b": 12, "zq_c": 12, "zq_d": 11}
    # each code lands on its own leg (a swap of two legs would be caught)
    got = drvmeas.zq_codes({"zq_a": 1, "zq_b": 2, "zq_c": 3, "zq_d": 30, "zq_fail": 0})
    assert [got[k] for k in ("zq_a", "zq_b", "zq_c", "zq_d")] == [1, 2, 3, 30]


def test_failure_flag_stops():
    with pytest.raises(ValueError, match="failure flag"):
        drvmeas.zq_codes({**GOOD, "zq_fail": 1})


@pytest.mark.parametrize("leg", ["zq_a", "zq_b", "zq_c", "zq_d"])
@pytest.mark.parametrize("end", [0, 31])
def test_code_at_an_end_of_its_range_stops(leg, end):
    with pytest.raises(ValueError, match="end of the code range"):
        drvmeas.zq_codes({**GOOD, leg: end})


@pytest.mark.parametrize("key", ["zq_a", "zq_b", "zq_c", "zq_d", "zq_fail"])
def test_missing_record_stops(key):
    found = dict(GOOD)
    del found[key]
    with pytest.raises(ValueError, match="misses"):
        drvmeas.zq_codes(found)


@pytest.mark.parametrize("key, value", [("zq_b", "12"), ("zq_b", 12.0), ("zq_b", None), ("zq_b", True), ("zq_b", 32),
                                        ("zq_b", -1), ("zq_fail", "0"), ("zq_fail", 0.0), ("zq_fail", None),
                                        ("zq_fail", False), ("zq_fail", 2), ("zq_fail", -1)])
def test_garbled_or_out_of_range_value_stops(key, value):
    with pytest.raises(ValueError):
        drvmeas.zq_codes({**GOOD, key: value})


def test_a_record_that_is_not_a_mapping_stops():
    for record in (None, [13, 12, 12, 11, 0], "zq_a 13"):
        with pytest.raises(ValueError):
            drvmeas.zq_codes(record)


