import pytest

from satref.ngspice import FigureError, SimulationError, find_errors, read_figures, run

CLEAN_LOG = """
Note: No compatibility mode selected!

Circuit: satref trim point

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 1
v(vref) = 2.998000e-01
vref = 3.001200e-01
idd_ua = 7.25
error_pct = 0.41
  Measurements for Transient Analysis

vmax                =  7.313480e-01 at=  9.001300e-09
tcross              =   6.93647e-10
Total analysis time (seconds) = 0.0583627
Stack = 0 bytes.
"""

FAILED_TRAN_LOG = """
Initial Transient Solution
--------------------------
doAnalyses: TRAN:  Timestep too small; time = 5.24557e-09, timestep = 1.25e-27: trouble with node "l1#branch"
tran simulation(s) aborted
vref = 3.0e-01
"""

BAD_MODEL_LOG = """
Error on line 4 or its substitute:
  m1 out in 0 0 nokit w=1u l=1u
could not find a valid modelname
    Simulation interrupted due to error!
"""

DIVIDER = """* resistor divider
V1 in 0 1.2
R1 in out 3k
R2 out 0 1k
.control
set num_threads=1
op
let vref = v(out)
print vref
echo "ratio = $&vref"
.endc
.end
"""


def test_read_figures():
    figures = read_figures(CLEAN_LOG, ["vref", "V(VREF)", "IDD_UA", "vmax", "tcross", "error_pct"])
    assert figures == {
        "vref": 0.30012, "V(VREF)": 0.2998, "IDD_UA": 7.25,
        "vmax": 0.731348, "tcross": 6.93647e-10, "error_pct": 0.41}


def test_read_all_figures():
    figures = read_figures(CLEAN_LOG)
    assert figures["vref"] == 0.30012
    assert figures["v(vref)"] == 0.2998
    assert "total" not in figures


def test_last_line_counts():
    assert read_figures("vref = 1.0\nvref = 2.0\n", ["vref"]) == {"vref": 2.0}


@pytest.mark.parametrize("text, message", [
    ("vref = 3.0x1e-01\n", "not a number"),
    ("vref = 3.0e-01,0.0e+00\n", "not a number"),
    ("vref =\n", "not a number"),
    ("vref = nan\n", "not finite"),
    ("vref = -inf\n", "not finite"),
    ("vout = 3.0e-01\n", "missing"),
    ("", "missing"),
])
def test_bad_figures(text, message):
    with pytest.raises(FigureError, match=message):
        read_figures(text, ["vref"])


def test_find_errors():
    assert find_errors(CLEAN_LOG) == []
    assert len(find_errors(FAILED_TRAN_LOG)) == 2
    assert find_errors(BAD_MODEL_LOG) == [
        "Error on line 4 or its substitute:", "Simulation interrupted due to error!"]
    assert find_errors("Error: measure  tnever  when(WHEN) : out of interval\n")
    assert find_errors("some error: in the deck\n")
    assert find_errors("ERROR (internal) in the matrix\n")
    assert find_errors("Fatal error in the model\n")
    assert find_errors("Warning: a lower-case error without a colon\n") == []


def isolated(tmp_path):
    # An empty folder for .spiceinit keeps the PDK's start-up out of this test
    init = tmp_path / "init"
    init.mkdir()
    return {"SPICE_USERINIT_DIR": str(init)}


def test_run_divider(tmp_path):
    figures = run(DIVIDER, tmp_path / "run", "divider", ["vref", "ratio"], env=isolated(tmp_path))
    assert figures["vref"] == pytest.approx(0.3, rel=1e-9)
    assert figures["ratio"] == pytest.approx(0.3, rel=1e-9)
    assert (tmp_path / "run" / "divider.cir").read_text() == DIVIDER
    assert "vref = 3.000000e-01" in (tmp_path / "run" / "divider.log").read_text()


def test_run_missing_figure(tmp_path):
    with pytest.raises(FigureError, match="'vout' is missing"):
        run(DIVIDER, tmp_path, "divider", ["vref", "vout"], env=isolated(tmp_path))


def test_run_unknown_model(tmp_path):
    deck = DIVIDER.replace("R2 out 0 1k", "M1 out in 0 0 nokit w=1u l=1u")
    with pytest.raises(SimulationError, match="exited with status 1.*Error on line 4"):
        run(deck, tmp_path, "nokit", ["vref"], env=isolated(tmp_path))


def test_run_error_line_with_zero_status(tmp_path):
    # A failed .meas leaves an Error line, yet ngspice still exits with status 0
    deck = DIVIDER.replace(".endc", "tran 1n 10n\nmeas tran tnever when v(out)=5 rise=1\n.endc")
    with pytest.raises(SimulationError, match="reported errors") as failure:
        run(deck, tmp_path, "meas", ["vref"], env=isolated(tmp_path))
    assert "tnever" in str(failure.value)
    assert read_figures((tmp_path / "meas.log").read_text(), ["vref"]) == {"vref": 0.3}


def test_run_non_zero_status(tmp_path):
    with pytest.raises(SimulationError, match="exited with status 1"):
        run(DIVIDER, tmp_path, "divider", ["vref"], program="false")


def test_run_missing_program(tmp_path):
    with pytest.raises(SimulationError, match="cannot start"):
        run(DIVIDER, tmp_path, "divider", ["vref"], program=str(tmp_path / "no-ngspice"))


def noisy_program(tmp_path, notes):
    """A stand-in for ngspice that writes notes to standard error and a figure to standard output."""
    script = tmp_path / "noisy"
    lines = "\n".join(f"echo '{note}' >&2" for note in notes)
    script.write_text(f"#!/bin/sh\n{lines}\necho 'vref = 0.3'\n")
    script.chmod(0o755)
    return str(script)


def test_run_gives_up_at_the_counted_note(tmp_path):
    import re

    from satref.ngspice import GaveUp

    program = noisy_program(tmp_path, ["Note: Transient op started"] * 2 + ["Note: after"])
    with pytest.raises(GaveUp, match="note 2"):
        run(DIVIDER, tmp_path, "sweep", ["vref"], program=program, give_up=(re.compile("Transient op started"), 2))
    assert (tmp_path / "sweep.err").read_text().count("Transient op started") == 2


def test_run_below_the_count_finishes(tmp_path):
    import re

    program = noisy_program(tmp_path, ["Note: Transient op started", "Note: other"])
    figures = run(DIVIDER, tmp_path, "sweep", ["vref"], program=program, give_up=(re.compile("Transient op started"), 2))
    assert figures == {"vref": 0.3}
    assert "Note: other" in (tmp_path / "sweep.err").read_text()
