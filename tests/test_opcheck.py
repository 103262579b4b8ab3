"""Operating-point check helpers."""

import pathlib

import pytest

import opcheck

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_ports_join_continuation_lines():
    assert opcheck.ports(CASES / "opcheck_cells.spice", "wide") == ["vdd", "vss", "a", "b", "c"]


def test_missing_block_fails():
    with pytest.raises(SystemExit):
        opcheck.ports(CASES / "opcheck_cells.spice", "nokit_block")


def test_deck_ties_supplies_and_holds_other_pins():
    print("deck of an inverter at 1.8 V")
    text = opcheck.deck("h.spice", "c.spice", "inverter", ["vdd", "vss", "in", "out"], 1.8)
    assert "xblock vdd 0 in out inverter" in text
    assert "rin in mid 100k" in text and "rout out mid 100k" in text
    assert "vmid mid 0 0.9" in text
    assert "rvdd" not in text and "rvss" not in text


def test_startup_file_drops_the_model_check_switch(tmp_path, monkeypatch):
    given = tmp_path / "given"
    given.mkdir()
    (given / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(given))
    own = opcheck.startup_file(tmp_path)
    lines = (own / ".spiceinit").read_text().splitlines()
    assert lines == ["set num_threads=1", "set ngbehavior=hsa"]


@pytest.mark.parametrize("line", ["Fatal: Pclm = -0.00102272 is not positive.",
                                  "Fatal error: detected during BSIM4v5.5.0 parameter checking for ",
                                  "doAnalyses: no convergence", "tran simulation(s) aborted"])
def test_model_check_and_op_failures_are_seen(line):
    assert opcheck.TROUBLE.search(f"Circuit: * deck\n{line}\nv(vdd) = 1.8\n")


def test_clean_log_passes():
    assert not opcheck.TROUBLE.search("Warning: Eta0 = -0.0286 is negative.\nv(vdd) = 1.800000e+00\n")


def test_fallback_to_the_next_stepping_method_passes():
    log = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
           "Note: Starting true gmin stepping\nNote: True gmin stepping completed\nv(vdd) = 1.710000e+00\n")
    assert not opcheck.TROUBLE.search(log)
    assert opcheck.TROUBLE.search(log + "op simulation(s) aborted\n")
