"""Known answers for the cold-start power sweep reader, on lines in the form signoff writes."""

import pytest

from kanrex import coldpower

SWEEP = """row,where,value,unit,netlist
coldstart,tt_27c band=0.0 gap_run=0.0 pav_dbm=-11.0,0.998,V,schematic
coldstart,tt_27c band=0.0 gap_run=0.0 pav_dbm=-10.5,1.084,V,schematic
coldstart,tt_27c band=0.0 gap_run=0.0 pav_dbm=-10.0,1.170,V,schematic
coldstart,ss_0c band=0.0 gap_run=0.0 pav_dbm=-10.0,0.790,V,schematic
main,tt_27c,1.37,V,schematic
"""


def test_lowest_needs_every_higher_power():
    assert coldpower.lowest({-11: 0.99, -10.5: 1.08, -10: 1.17}) == -10.5
    assert coldpower.lowest({-11: 1.01, -10.5: 0.99, -10: 1.17}) == -10
    assert coldpower.lowest({-10: 0.79, -9.5: 0.86}) is None


def test_read_groups_by_corner(tmp_path):
    (tmp_path / "values.csv").write_text(SWEEP)
    found = coldpower.read(tmp_path)
    assert found == {"tt_27c": {-11: 0.998, -10.5: 1.084, -10: 1.170}, "ss_0c": {-10: 0.790}}


def test_read_refuses_a_run_without_powers(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n"
                                         "coldstart,tt_27c band=0.0,1.1,V,schematic\n")
    with pytest.raises(SystemExit):
        coldpower.read(tmp_path)


def test_tuned_reads_the_last_available_power(tmp_path):
    log = tmp_path / "sens433" / "ss_0c" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("pav_dbm = -10.9\nvout_v = 1.1\npin_dbm = -14.9034\npav_dbm = -11.3376\n")
    assert coldpower.tuned(tmp_path, "ss_0c") == -11.3376


def test_tuned_refuses_a_run_without_a_value(tmp_path):
    log = tmp_path / "sens433" / "tt_27c" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("bench failed: sens433_5 has not settled\n")
    with pytest.raises(SystemExit):
        coldpower.tuned(tmp_path, "tt_27c")
    with pytest.raises(SystemExit):
        coldpower.tuned(tmp_path, "ff_70c")
