"""The ngspice runner: a missing tool, a failing deck and a garbled value never read as a result."""
import pytest

from thalamsize import spice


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
