"""The table generator (thalamsize.tablegen): its decks, its budget, and a small sweep run end to end
through ngspice 45 and the loader, with the failures it must report."""
from pathlib import Path

import numpy as np
import pytest

from thalamsize import tablegen, tables


def test_plan_is_two_devices_by_fifteen_pairs():
    decks = tablegen.plan()
    assert len(decks) == 30 == tablegen.DECKS
    assert {(d.corner, d.temp) for d in decks} == {(c, t) for c in ("tt", "ss", "ff", "sf", "fs") for t in (-40, 27, 85)}
    assert len({d.name for d in decks}) == 30


def test_sweep_covers_the_design_review():
    """DR-4: V_DS levels up to the ff supply, |V_BS| from 0 to 3.63 V in steps of at most 0.3 V;
    DR-9: at least three finger widths; V_GS 0 to 3.63 V; L from the kit's minimum to 10 um."""
    assert tablegen.VDS_V == (0.05, 0.3, 1.0, 1.65, 2.0, 2.5, 2.97, 3.3, 3.63)
    vbs = np.array(tablegen.VBS_V)
    assert vbs[0] == 0 and vbs[-1] == 3.63 and np.diff(vbs).max() <= 0.3 + 1e-12
    assert len(tablegen.W_UM) >= 3 and tablegen.W_UM[0] == 0.3
    assert tablegen.VGS_V[0] == 0 and tablegen.VGS_V[-1] == 3.63
    assert tablegen.L_UM["sg13_hv_nmos"][0] == 0.45 and tablegen.L_UM["sg13_hv_pmos"][0] == 0.40
    assert tablegen.L_UM["sg13_hv_nmos"][-1] == tablegen.L_UM["sg13_hv_pmos"][-1] == 10.0


@pytest.mark.parametrize("device", tablegen.DEVICES)
def test_deck_text(device):
    d = tablegen.Deck(device, "sf", -40)
    text = tablegen.deck_text(d)
    assert ".lib cornerMOShv.lib mos_sf" in text
    assert ".option gmin=1e-15" in text and "DR-10" in text
    assert "set num_threads=1" in text
    assert ".temp -40" in text
    n = len(tablegen.instances(device))
    assert text.count(f" {device} w=") == n
    assert text.count("\nwrite vds") == len(tablegen.VDS_V)
    if device == "sg13_hv_pmos":  # gate and drain below the source, bulk above
        assert "dc vg 0 -3.63 -0.055" in text and "alter vd dc = -3.63" in text
        assert "Vb13 b13 0 3.63" in text
    else:
        assert "dc vg 0 3.63 0.055" in text and "alter vd dc = 3.63" in text
        assert "Vb13 b13 0 -3.63" in text


def test_budget_just_met_and_just_past(monkeypatch):
    decks = tablegen.plan()
    most = max(tablegen.points_per_deck(d) for d in tablegen.DEVICES)
    monkeypatch.setattr(tablegen, "POINTS_PER_DECK", most)
    tablegen.check_budget(decks)
    monkeypatch.setattr(tablegen, "POINTS_PER_DECK", most - 1)
    with pytest.raises(tablegen.TableGenError, match="over the budget"):
        tablegen.check_budget(decks)
    monkeypatch.setattr(tablegen, "POINTS_PER_DECK", most)
    monkeypatch.setattr(tablegen, "DECKS", len(decks) - 1)
    with pytest.raises(tablegen.TableGenError, match="30 decks: over the budget of 29"):
        tablegen.check_budget(decks)


@pytest.mark.parametrize("text", ["Error: unknown model", "doAnalyses: TRAN:  Timestep too small",
                                  "  simulation(s) aborted", "Warning: Transient op started",
                                  "gmin stepping failed", "ERROR: singular matrix"])
def test_log_faults_are_seen(text):
    assert tablegen._LOG_FAULTS.search(f"ok line\n{text}\nmore\n")


def test_clean_log_is_not_a_fault():
    assert not tablegen._LOG_FAULTS.search("No. of Data Rows : 67\nbinary raw file \"vds0.raw\"\nngspice-45 done\n")


@pytest.fixture
def tiny(monkeypatch):
    """A sweep of 2 L x 1 W x 2 |V_BS| x 2 V_DS x 3 V_GS, run for real."""
    monkeypatch.setattr(tablegen, "L_UM", {"sg13_hv_nmos": (0.45, 2.0), "sg13_hv_pmos": (0.4, 2.0)})
    monkeypatch.setattr(tablegen, "W_UM", (1.0,))
    monkeypatch.setattr(tablegen, "VBS_V", (0.0, 0.6))
    monkeypatch.setattr(tablegen, "VDS_V", (0.05, 1.65))
    monkeypatch.setattr(tablegen, "VGS_STEP", 0.6)
    monkeypatch.setattr(tablegen, "VGS_STOP", 1.2)
    monkeypatch.setattr(tablegen, "VGS_V", (0.0, 0.6, 1.2))


@pytest.mark.parametrize("device", tablegen.DEVICES)
def test_small_sweep_end_to_end(tiny, tmp_path, device):
    version = tablegen.ngspice_version()
    assert version == "ngspice-45"
    path = tablegen.run_deck(tablegen.Deck(device, "tt", 27), tmp_path, version)
    t = tables.load(path)
    assert t.device == device and t.header["ngspice"] == "ngspice-45"
    assert t.values["ID/W"].shape == (2, 1, 3, 2, 2)
    on = t.at(2.0, 1.0, 1.2, 1.65, 0.0)
    assert 1e-7 < on["ID/W"] < 1e-4  # microamperes a micrometre, on at 1.2 V
    assert 0 < on["gm/ID"] < 30 and on["gds/ID"] > 0 and on["gmb/ID"] > 0 and on["cgg/W"] > 0
    assert 0.3 < on["V_T"] < 1.0
    # the bulk's sense: a reverse-biased bulk raises V_T and lowers the current
    back = t.at(2.0, 1.0, 1.2, 1.65, 0.6)
    assert back["V_T"] > on["V_T"] and back["ID/W"] < on["ID/W"]
    # the drain's sense: more current at the higher |V_DS|
    assert t.at(2.0, 1.0, 1.2, 0.05, 0.0)["ID/W"] < on["ID/W"]
    assert not list((tmp_path / "runs" / path.stem).glob("*.raw"))
    assert (tmp_path / "runs" / path.stem / ".spiceinit").is_file()


def test_short_raw_file_fails(tiny, tmp_path, monkeypatch):
    monkeypatch.setattr(tablegen, "VGS_V", (0.0, 0.4, 0.8, 1.2))  # the deck still sweeps 3 points
    with pytest.raises(tablegen.TableGenError, match="holds 3 V_GS points, not the 4"):
        tablegen.run_deck(tablegen.Deck("sg13_hv_nmos", "tt", 27), tmp_path, "ngspice-45")


def test_failing_deck_fails(tiny, tmp_path, monkeypatch):
    good = tablegen.deck_text
    monkeypatch.setattr(tablegen, "deck_text", lambda d: good(d).replace(" sg13_hv_nmos w=", " nokit_nmos w="))
    with pytest.raises(tablegen.TableGenError, match="sg13_hv_nmos_tt_27: ngspice"):
        tablegen.run_deck(tablegen.Deck("sg13_hv_nmos", "tt", 27), tmp_path, "ngspice-45")


def test_missing_ngspice_and_wrong_version(tmp_path, monkeypatch):
    monkeypatch.setattr(tablegen, "ngspice_version", lambda: "ngspice-44")
    with pytest.raises(tablegen.TableGenError, match="this is ngspice-44"):
        tablegen.build(tmp_path / "t")
    assert not (tmp_path / "t" / ".done").exists()
    monkeypatch.undo()
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(tablegen.TableGenError, match="ngspice is not on PATH"):
        tablegen.ngspice_version()


def test_missing_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(tablegen.TableGenError, match="the kit's ngspice set-up is missing"):
        tablegen.build(tmp_path / "t")
