"""icdqlink/spice.py: reading wrdata files, finding errors in logs, and running ngspice."""
import shutil
from pathlib import Path

import numpy as np
import pytest

from icdqlink.spice import SpiceError, log_errors, read_wrdata, run

CASES = Path(__file__).parent / "cases"


def test_read_good_wrdata():
    data = read_wrdata(CASES / "wrdata_good.txt", ["v(out)", "i(vdd)"])
    assert np.allclose(data["time"], [0, 1e-12, 2e-12, 3e-12])
    assert np.allclose(data["v(out)"], [0, 0.1, 0.2, 0.3])
    assert np.allclose(data["i(vdd)"], [-1e-3, -2e-3, -3e-3, -4e-3])


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt", "wrdata_nan.txt",
                                  "wrdata_backwards.txt", "no_such_file.txt"])
def test_bad_or_missing_wrdata_refused(name):
    with pytest.raises(SpiceError):
        read_wrdata(CASES / name, ["v(out)"])


def test_missing_column_refused():
    with pytest.raises(SpiceError):
        read_wrdata(CASES / "wrdata_good.txt", ["v(out)", "v(nowhere)"])


def test_log_errors():
    assert log_errors((CASES / "ngspice_clean_log.txt").read_text()) == []
    found = log_errors((CASES / "ngspice_error_log.txt").read_text())
    assert any("unknown subckt" in line for line in found)


DIVIDER = """divider: 0.7 V over 1 k and 3 k
v1 in 0 pulse(0 0.7 10p 10p 10p 1n 2n)
r1 in mid 1k
r2 mid 0 3k
.tran 1p 200p
.control
set wr_singlescale
set wr_vecnames
run
wrdata divider.txt v(mid) i(v1)
.endc
.end
"""


@pytest.fixture
def folder(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the run() tests cannot run")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    return tmp_path


def test_run_divider(folder):
    run(DIVIDER, folder, "divider")
    data = read_wrdata(folder / "divider.txt", ["v(mid)", "i(v1)"])
    late = data["time"] > 50e-12
    assert np.allclose(data["v(mid)"][late], 0.7 * 3 / 4, atol=1e-6)        # 0.525 V
    assert np.allclose(data["i(v1)"][late], -0.7 / 4e3, rtol=1e-6)         # delivers 175 uA


def test_run_deck_with_error_raises(folder):
    with pytest.raises(SpiceError):
        run(DIVIDER.replace("r2 mid 0 3k", "x2 mid 0 nosuchcell"), folder, "bad")


def test_run_deck_with_undefined_parameter_raises(folder):
    with pytest.raises(SpiceError):
        run(DIVIDER.replace("r2 mid 0 3k", "r2 mid 0 {rnone}"), folder, "badparam")


# ---------------------------------------------------------------- the corner table and the kit's files

from icdqlink import spice  # noqa: E402


def test_corner_table_holds_the_specifications_conditions():
    table = spice.corners()
    assert list(table) == ["tt", "ss", "ff"]
    assert (table["tt"]["vdd"], table["tt"]["vddq"], table["tt"]["temp"], table["tt"]["rscale"]) == (0.7, 0.5, 25, 1.0)
    assert (table["ss"]["vdd"], table["ss"]["vddq"], table["ss"]["temp"], table["ss"]["cscale"]) == (0.665, 0.475, 105, 1.2)
    assert (table["ff"]["vdd"], table["ff"]["vddq"], table["ff"]["temp"], table["ff"]["cscale"]) == (0.735, 0.525, 0, 0.8)
    assert table["ss"]["process"] == "ss" and table["tt"]["cwire"] == 1.5e-16


def test_unknown_corner_and_garbled_table_fail(tmp_path):
    with pytest.raises(SpiceError):
        spice.corner("xx")
    bad = tmp_path / "limits.toml"
    bad.write_text('[[corner]]\nname = "tt"\nvdd = 0.7\n')          # no process, temp, params
    with pytest.raises(SpiceError):
        spice.corners(bad)
    bad.write_text("[[corner]\n")
    with pytest.raises(SpiceError):
        spice.corners(bad)
    with pytest.raises(SpiceError):
        spice.corners(tmp_path / "none.toml")


def fake_kit(root):
    for name in ("7nm_TT.pm", "7nm_SS.pm", "7nm_FF.pm"):
        (root / "asap7" / "models" / "ngspice").mkdir(parents=True, exist_ok=True)
        (root / "asap7" / "models" / "ngspice" / name).write_text("* models\n")
    (root / "asap7" / "models" / "osdi").mkdir(parents=True, exist_ok=True)
    (root / "asap7" / "models" / "osdi" / "bsimcmg.osdi").write_text("")


def test_design_header_and_spiceinit_from_pdk_root(tmp_path, monkeypatch):
    fake_kit(tmp_path / "kit")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    header = spice.design_header("ss")
    assert f".include {tmp_path / 'kit' / 'asap7' / 'models' / 'ngspice' / '7nm_SS.pm'}\n" in header
    assert ".temp 105\n" in header and ".param vdd=0.665\n" in header
    assert "vddq=0.475" in header and "rscale=1.2" in header and "cwire=1.5e-16" in header
    spice.design_spiceinit(tmp_path / "run")
    init = (tmp_path / "run" / ".spiceinit").read_text()
    assert "set num_threads=1" in init
    assert f"osdi {tmp_path / 'kit' / 'asap7' / 'models' / 'osdi' / 'bsimcmg.osdi'}" in init


def test_design_header_parameter_override(tmp_path, monkeypatch):
    fake_kit(tmp_path / "kit")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    header = spice.design_header("ss", params={"cwire": 3e-16})
    assert "cwire=3e-16" in header and "cwire=1.5e-16" not in header
    assert "rscale=1.2" in header and ".param vdd=0.665\n" in header     # the rest as the corner's
    assert "cwire=1.5e-16" in spice.design_header("ss")                  # the table itself unchanged
    for bad in ({"cwire_x": 1e-16}, {"vdd": 0.6}, {"temp": 0}, {"cwire": "wide"}, {"cwire": float("nan")}):
        with pytest.raises(SpiceError):
            spice.design_header("ss", params=bad)


def test_design_header_supply_and_temperature_in_place_of_the_corners(tmp_path, monkeypatch):
    fake_kit(tmp_path / "kit")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    header = spice.design_header("tt", params={"vddq": 0.525}, vdd=0.665, temp=105)
    assert ".temp 105\n" in header and ".param vdd=0.665\n" in header and "vddq=0.525" in header
    assert ".param vdd=0.7\n" not in header and ".temp 25\n" not in header and "vddq=0.5 " not in header
    assert "7nm_TT.pm" in header and "rscale=1 " in header                # the corner's process and passives
    header = spice.design_header("ff", temp=105)
    assert ".temp 105\n" in header and ".param vdd=0.735\n" in header and "vddq=0.525" in header
    for bad in ({"vdd": "low"}, {"vdd": float("inf")}, {"temp": float("nan")}):
        with pytest.raises(SpiceError):
            spice.design_header("tt", **bad)


def test_missing_pdk_root_or_kit_file_fails_with_a_reason(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SpiceError, match="PDK_ROOT is not set"):
        spice.design_header("tt")
    with pytest.raises(SpiceError, match="PDK_ROOT is not set"):
        spice.design_spiceinit(tmp_path / "run")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SpiceError, match="not in the kit"):
        spice.design_header("tt")


# ---------------------------------------------------------------- a failed measure

# The deck whose standard output is tests/cases/ngspice_meas_failed_log.txt: a find at a time
# after the end of the run fails.
MEAS_FAILED = """divider: a find measure at a time after the end of the run
v1 in 0 pulse(0 0.7 10p 10p 10p 1n 2n)
r1 in mid 1k
r2 mid 0 3k
.tran 1p 200p
.control
run
meas tran vat find v(mid) at=5n
.endc
.end
"""


def test_log_with_a_failed_measure_is_refused():
    # ngspice's own "Error: measure ..." line went to standard error: the line that ends
    # "failed!" is the only sign left in this log, and it must be found
    text = (CASES / "ngspice_meas_failed_log.txt").read_text()
    assert not any(line.lower().startswith("error") for line in text.splitlines())
    found = log_errors(text)
    assert found == ["meas tran vat find v(mid) at=5n failed!"]


def test_run_with_a_failed_measure_raises(folder):
    with pytest.raises(SpiceError, match="vat"):
        run(MEAS_FAILED, folder, "measfailed")


def test_signoff_env_gives_a_set_variable_and_refuses_an_unset_or_empty_one(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    assert spice.signoff_env("SIGNOFF_CORNER") == "ss"
    monkeypatch.delenv("SIGNOFF_CORNER")
    with pytest.raises(SpiceError, match="SIGNOFF_CORNER is not set"):
        spice.signoff_env("SIGNOFF_CORNER")
    monkeypatch.setenv("SIGNOFF_CORNER", "")
    with pytest.raises(SpiceError, match="SIGNOFF_CORNER is not set"):
        spice.signoff_env("SIGNOFF_CORNER")
