"""The ngspice runner: a missing tool, a failing deck and a garbled value never read as a result."""
import pytest

from thalamsize import spice

from conftest import ROOT


def test_values_reads_name_equals_number():
    out = "junk\nvc_slope_min_mv = 81.5\nidd_on_ua = 1.2e+01\nnot a = value\n  t_on_us = -3\n"
    assert spice.values(out) == {"vc_slope_min_mv": 81.5, "idd_on_ua": 12.0, "t_on_us": -3.0}


def test_values_skips_garbled_number():
    assert spice.values("idd_on_ua = 1.2.3e\n") == {}


def test_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="ngspice is not on PATH"):
        spice.run("* t\n.end\n", tmp_path / "r")


def test_missing_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="set-up is missing"):
        spice.run("* t\n.end\n", tmp_path / "r")


def test_failing_deck_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        spice.run("* t\nR1 a 0 1k\nV1 a 0 1\nX1 a b nosuchmodel\n.op\n.end\n", tmp_path / "r")


def test_good_deck(tmp_path):
    out = spice.run("* t\nR1 a 0 1k\nV1 a 0 1\n.control\nop\necho \"i_ma = $&i(V1)\"\n.endc\n.end\n",
                    tmp_path / "r")
    assert spice.values(out)["i_ma"] == pytest.approx(-1e-3)


def test_one_thread(tmp_path):
    """ngspice 45 picks its own OpenMP thread count (two) unless held: OMP_NUM_THREADS alone does not
    hold it, OMP_THREAD_LIMIT does (docs/design-notes.md, section "Device tables"). The deck reads the
    limit that reached it through ngspice's own shell."""
    out = spice.run("* t\nR1 a 0 1k\nV1 a 0 1\n.control\nop\nshell echo thread_limit = $OMP_THREAD_LIMIT\n"
                    ".endc\n.end\n", tmp_path / "r")
    assert spice.values(out)["thread_limit"] == 1


# ngspice 45's lines when its DC solver finds no operating point, as printed on this machine by the
# deck tests/cases/transient_op_fallback.sp (fallback succeeds) and by the two inline decks below.
FALLBACK_OK = ("Warning: source stepping failed\nNote: Transient op started\n"
               "Note: Transient op finished successfully\n\nNo. of Data Rows : 1\nvg_v = 2.53\n")
FALLBACK_FAILED = ("Note: Transient op started\nError: Transient op failed, timestep too small\n"
                   "Error: The operating point could not be simulated successfully.\n")
NO_FALLBACK = ("Warning: source stepping failed\n"
               "Error: The operating point could not be simulated successfully.\n")
FOUND_BY_STEPPING = ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
                     "Note: Starting source stepping\nNote: Source stepping completed\n")
NO_DC_SOLUTION = ("* a node whose only current source flips sign at 0.5 V: it has no DC solution\n"
                  "R1 a 0 1k\nB1 0 a I = v(a) < 0.5 ? 1m : -1m\n")


def test_op_not_found_names_the_transient_op():
    assert spice.op_not_found(FALLBACK_OK) == "Note: Transient op started"
    assert spice.op_not_found(FALLBACK_FAILED) == "Note: Transient op started"


def test_op_not_found_without_the_fallback():
    assert spice.op_not_found(NO_FALLBACK) == \
        "Error: The operating point could not be simulated successfully."


def test_op_found_by_gmin_or_source_stepping_is_found():
    """Gmin and source stepping are the DC solver's own; only the transient op is not."""
    assert spice.op_not_found(FOUND_BY_STEPPING) is None
    assert spice.op_not_found("") is None


def test_op_not_found_in_either_order():
    """A fallback in a later analysis is caught after a good one, and a good one after it does not
    hide it."""
    assert spice.op_not_found(FOUND_BY_STEPPING + FALLBACK_OK) == "Note: Transient op started"
    assert spice.op_not_found(FALLBACK_OK + FOUND_BY_STEPPING) == "Note: Transient op started"


def test_op_not_found_garbled_input():
    with pytest.raises(TypeError):
        spice.op_not_found(None)


def test_transient_op_fallback_raises(tmp_path):
    """ngspice 45 exits 0 with no Error line after its transient op; the run still fails."""
    deck = (ROOT / "tests" / "cases" / "transient_op_fallback.sp").read_text()
    folder = tmp_path / "r"
    with pytest.raises(spice.SpiceError, match="DC solver found no operating point.*transient op") as e:
        spice.run(deck, folder)
    assert str(folder) in str(e.value)
    out = (folder / "ngspice.out").read_text()
    assert "Note: Transient op finished successfully" in out and "vg_v = " in out


def test_failed_transient_op_raises(tmp_path):
    folder = tmp_path / "r"
    with pytest.raises(spice.SpiceError, match="DC solver found no operating point.*transient op") as e:
        spice.run(NO_DC_SOLUTION + ".control\nop\n.endc\n.end\n", folder)
    assert str(folder) in str(e.value)
    assert "Error: Transient op failed" in (folder / "ngspice.out").read_text()


def test_op_not_found_with_fallback_off_raises(tmp_path):
    """`optran` with a step of 0 turns the fallback off; the operating point is still not found."""
    folder = tmp_path / "r"
    with pytest.raises(spice.SpiceError, match="DC solver found no operating point") as e:
        spice.run(NO_DC_SOLUTION + ".control\noptran 1 1 1 0 1u 0\nop\n.endc\n.end\n", folder)
    assert str(folder) in str(e.value)
    assert "Transient op" not in (folder / "ngspice.out").read_text()


# --- check-op: signoff's bench runs, read after `signoff run` (signoff/pending, tool:transient_op) ---

FALLBACK_LOG = ("Warning: source stepping failed\nNote: Transient op started\n"
                "Note: Transient op finished successfully\nidd_off_na = 7181.75\n")
CLEAN_LOG = "Note: Starting dynamic gmin stepping\nidd_on_ua = 4.65\n"


def write_runs(root, logs):
    for (bench, corner), text in logs.items():
        d = root / bench / corner
        d.mkdir(parents=True)
        (d / "run.log").write_text(text)


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_check_runs_finds_the_fallback_in_either_place(tmp_path, order):
    write_runs(tmp_path, {("switch", order[0]): CLEAN_LOG, ("switch", order[1]): FALLBACK_LOG,
                          ("photo", "tt"): CLEAN_LOG})
    n, found = spice.check_runs(tmp_path)
    assert n == 3
    assert len(found) == 1 and f"switch/{order[1]}/run.log" in found[0] and "Transient op started" in found[0]


def test_check_runs_clean_and_empty(tmp_path):
    write_runs(tmp_path / "a", {("photo", "tt"): CLEAN_LOG})
    assert spice.check_runs(tmp_path / "a") == (1, [])
    with pytest.raises(spice.SpiceError, match="no BENCH/CORNER/run.log"):
        spice.check_runs(tmp_path / "none")


def test_check_op_command_exit_codes(tmp_path, capsys):
    from thalamsize.__main__ import main
    write_runs(tmp_path / "bad", {("switch", "tt"): FALLBACK_LOG})
    write_runs(tmp_path / "good", {("switch", "tt"): CLEAN_LOG})
    assert main(["check-op", str(tmp_path / "bad")]) == 1
    assert main(["check-op", str(tmp_path / "good")]) == 0
    assert main(["check-op", str(tmp_path / "none")]) == 2
    out = capsys.readouterr()
    assert "1 bench runs read" in out.out and "Transient op started" in out.out
