"""The readout bench's post script: col_iv's settling of each slot's step beside the bench's."""
import math

import numpy as np
import pytest

from thalamsize import spice
from thalamsize.equations import EquationError, iv, post, read_corners

from conftest import ROOT, SPEC

LOADS = ("100p_right", "100p_left", "1u_right", "1u_left")
# a made-up converter: 100 kohm, V_BUS 0.2 mV above VREF
IV = {"zt": 1e5, "offset_sys_v": 2e-4}
# synthetic levels (mV from VREF) of slots 6 to 10, each step under the 1 mV floor
FLAT = {6: 0.3, 7: 0.5, 8: 0.6, 9: 0.4, 10: 0.2}
# synthetic levels with one 18 mV fall at slot 8
FALL_AT_8 = {6: 5.6, 7: 6.0, 8: -12.0, 9: -11.6, 10: -11.3}
# synthetic levels with steps of 5.7, -18 and 9 mV at slots 7 to 9
THREE_STEPS = {6: 0.3, 7: 6.0, 8: -12.0, 9: -3.0, 10: -2.7}
# the hand calculation's tolerance: a factor of 2 lies outside it
HAND = 0.35


@pytest.fixture(scope="module")
def tt():
    return iv.IVCell.load(read_corners(SPEC)["tt"], ROOT / post.IV_SIZES, SPEC, ROOT / "build" / "tables",
                          ROOT / "design" / "bias.sizes.toml", ROOT / "design" / "column.sizes.toml")


def run_text(levels=None, settle=None) -> str:
    """A run's text: each workload's dev_ levels (mV) from slot 6 to 10 with its steps, a t_settle (ns)
    where `settle` gives one and the bench's under-the-floor line where it gives none."""
    levels, settle = levels or {}, settle or {}
    out = []
    for load in LOADS:
        dev = levels.get(load, FLAT)
        out.append(f"dev_{load}_6_mv = {dev[6]}")
        for p in range(7, 11):
            step = round(dev[p] - dev[p - 1], 6)
            out += [f"dev_{load}_{p}_mv = {dev[p]}", f"step_{load}_{p}_mv = {step}"]
            if (load, p) in settle:
                out.append(f"t_settle_{load}_{p}_ns = {settle[load, p]}")
            else:
                out.append(f"readout bench: slot {p} of {load}, a step of {step} mV, is under the floor of 1.0 mV "
                           "and is not divided")
    return "\n".join(out) + "\n"


def env_for(run_dir):
    env = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27"}
    if run_dir is not None:
        env["SIGNOFF_DIR"] = str(run_dir)
    return env


def post_run(run_dir, capsys, text=None):
    if text is not None:
        (run_dir / "run.log").write_text(text)
    code = post.main(["readout"], env_for(run_dir))
    cap = capsys.readouterr()
    return code, spice.values(cap.out), cap.err


@pytest.fixture
def fast(tt, monkeypatch):
    """The command from the project's root with the made-up converter, each step predicted as 220 ns
    with a 50 ns time constant; the steps asked for are kept in the list returned."""
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(post, "readout_converter", lambda corner, args: (tt, dict(IV)))
    asked = []

    def step(cell, i_from, i_to):
        asked.append((i_from, i_to))
        return 220e-9, 50e-9

    monkeypatch.setattr(post, "readout_step", step)
    return asked


# by hand

def test_slot_8_of_100p_right_by_hand(tmp_path, capsys, monkeypatch):
    """A single-pole transimpedance stage settles with tau = RF CF, to 1 % in RF CF ln(100); the
    converter's model is within HAND of it (ratios printed). The step's currents are edge_vout turned
    round: V_OUT falls by 18 mV, so the current into the bus rises by 18 mV over zt."""
    monkeypatch.chdir(ROOT)
    steps = []
    readout_step = post.readout_step
    monkeypatch.setattr(post, "readout_step", lambda cell, i_from, i_to: steps.append((i_from, i_to))
                        or readout_step(cell, i_from, i_to))
    code, figs, err = post_run(tmp_path, capsys, run_text({"100p_right": FALL_AT_8}, {("100p_right", 8): 230}))
    assert code == 0 and err == ""
    pred = iv.predict(read_corners(SPEC)["tt"], sizes_path=ROOT / post.IV_SIZES, spec_path=SPEC,
                      tables_dir=ROOT / "build" / "tables", bias_sizes=ROOT / "design" / "bias.sizes.toml",
                      tile_sizes=ROOT / "design" / "column.sizes.toml")
    zt, offset = pred["zt"], pred["offset_sys_v"]
    assert steps == [pytest.approx(((offset - 6e-3) / zt, (offset + 12e-3) / zt), rel=1e-12)]

    tau = pred["r_f"] * pred["c_f"]
    t = figs["t_settle_pred_100p_right_8_ns"]
    ratios = (figs["tau_pred_100p_right_8_ns"] / (1e9 * tau), t / (1e9 * tau * math.log(100)))
    print(f"\nslot 8 of 100p_right at tt: tau_pred {figs['tau_pred_100p_right_8_ns']:.2f} ns, "
          f"t_settle_pred {t:.2f} ns; over RF CF and RF CF ln(100): {ratios[0]:.3f}, {ratios[1]:.3f}")
    assert ratios == (pytest.approx(1, rel=HAND), pytest.approx(1, rel=HAND))
    assert figs["t_settle_pred_err_100p_right_8_pct"] == pytest.approx(100 * abs(t - 230) / 230, rel=1e-5)
    assert figs["t_settle_pred_err_pct"] == figs["t_settle_pred_err_100p_right_8_pct"]
    assert len(figs) == 4


@pytest.mark.parametrize("slew,large", [(1e8, False), (1e6, False), (1e5, True), (-1e6, True)])
def test_large_signal_model_only_for_a_slewing_step(tt, monkeypatch, slew, large):
    """An 18 mV step slews in 0.18 ns at 100 V/us and in 18 ns at 1 V/us, under a quarter of the
    linear 1 % time of about 190 ns; at 0.1 V/us it takes 180 ns, over it, and a stage that cannot
    slew always goes large-signal."""
    calls = []
    monkeypatch.setattr(iv, "slew_rates", lambda cell, op: {"rise": slew, "fall": abs(slew)})
    monkeypatch.setattr(iv, "step_settle", lambda m, cc, cf, i_from, i_to: calls.append(1) or np.array([3e-7]))
    cell = iv.IVCell.load(tt.corner, ROOT / post.IV_SIZES, SPEC, ROOT / "build" / "tables",
                          ROOT / "design" / "bias.sizes.toml", ROOT / "design" / "column.sizes.toml")
    t, tau = post.readout_step(cell, 0.0, 18e-3 / tt_rf(cell))
    assert bool(calls) == large
    assert t == (pytest.approx(3e-7) if large else pytest.approx(iv.linear_settle(iv.loop(cell, iv.operating_point(cell, 18e-3 / tt_rf(cell)))), rel=1e-9))
    assert 2e-8 < tau < 1e-7


def tt_rf(cell):
    return iv.operating_point(cell, 0.0)["r_f"]


@pytest.mark.parametrize("poles", [[-1e9, -2e7 + 3e7j, -2e7 - 3e7j, -5e7], [-5e7, -2e7 - 3e7j, -2e7 + 3e7j, -1e9]])
def test_slowest_pole_in_either_order(poles):
    assert post.slowest_tau(np.array(poles)) == pytest.approx(50e-9)


# the command

@pytest.mark.parametrize("sim,errors", [((200, 250), (10.0, 12.0)), ((250, 200), (12.0, 10.0))])
def test_worst_error_in_either_order(fast, tmp_path, capsys, sim, errors):
    """220 ns against 200 ns is 10 % over, against 250 ns 12 % under."""
    settle = {("1u_left", 7): sim[0], ("1u_left", 8): sim[1]}
    code, figs, err = post_run(tmp_path, capsys, run_text({"1u_left": THREE_STEPS}, settle))
    assert code == 0 and err == ""
    assert (figs["t_settle_pred_err_1u_left_7_pct"], figs["t_settle_pred_err_1u_left_8_pct"]) == pytest.approx(errors)
    assert figs["t_settle_pred_err_pct"] == pytest.approx(12.0)
    assert figs["tau_pred_1u_left_8_ns"] == pytest.approx(50.0)
    # slot 7 from 0.3 mV to 6 mV: the current into the bus falls
    assert fast[0] == pytest.approx(((2e-4 - 0.3e-3) / 1e5, (2e-4 - 6e-3) / 1e5), rel=1e-12)


def test_slot_under_the_floor_is_passed_over(fast, tmp_path, capsys):
    """Slot 10's 0.3 mV step has no prediction and no failure; the others are predicted from their
    own previous slot."""
    settle = {("100p_left", p): 240 for p in (7, 8, 9)}
    code, figs, err = post_run(tmp_path, capsys, run_text({"100p_left": THREE_STEPS}, settle))
    assert code == 0 and err == ""
    assert not [n for n in figs if "_10_" in n]
    assert sorted(n for n in figs if n.startswith("t_settle_pred_100p_left")) == [
        f"t_settle_pred_100p_left_{p}_ns" for p in (7, 8, 9)]
    assert len(fast) == 3 and fast[2] == pytest.approx(((2e-4 + 12e-3) / 1e5, (2e-4 + 3e-3) / 1e5), rel=1e-12)


def test_every_slot_under_the_floor(fast, tmp_path, capsys):
    code, figs, err = post_run(tmp_path, capsys, run_text())
    assert code == 0 and figs == {} and not fast
    assert err == "post readout: no slot was predicted, so no t_settle_pred_err_pct\n"


def test_refused_step_is_left_out_with_its_reason(tt, tmp_path, capsys, monkeypatch):
    """The model refuses slot 8 and does not settle at slot 9 (made up); slot 7 stands."""
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(post, "readout_converter", lambda corner, args: (tt, dict(IV)))

    def step_settle(m, cc, cf, i_from, i_to):
        if math.isclose(i_to, post.bus_current(-12.0, 1e5, 2e-4)):
            raise EquationError("made-up refusal")
        return np.array([math.inf if math.isclose(i_to, post.bus_current(-3.0, 1e5, 2e-4)) else 2e-7])

    monkeypatch.setattr(iv, "step_settle", step_settle)
    # a stage that cannot slew takes the large-signal model for every step
    monkeypatch.setattr(iv, "slew_rates", lambda cell, op: {"rise": -1.0, "fall": 1e7})
    settle = {("100p_right", p): 250 for p in (7, 8, 9)}
    code, figs, err = post_run(tmp_path, capsys, run_text({"100p_right": THREE_STEPS}, settle))
    assert code == 0
    assert err.splitlines() == ["post readout: no prediction for slot 8 of 100p_right: made-up refusal",
                                "post readout: no prediction for slot 9 of 100p_right: V_OUT does not settle "
                                "within the model's hold of 2 us"]
    assert sorted(figs) == ["t_settle_pred_100p_right_7_ns", "t_settle_pred_err_100p_right_7_pct",
                            "t_settle_pred_err_pct", "tau_pred_100p_right_7_ns"]
    assert figs["t_settle_pred_err_pct"] == pytest.approx(20.0)


@pytest.mark.parametrize("old,new,msg", [
    ("dev_100p_right_7_mv = 6.0\n", "", "printed no 'dev_100p_right_7_mv = number' line"),
    ("dev_100p_right_6_mv = 0.3", "dev_100p_right_6_mv = 0.3.1", "printed no 'dev_100p_right_6_mv = number' line"),
    ("dev_100p_right_8_mv = -12.0", "dev_100p_right_8_mv = 1e999", "dev_100p_right_8_mv = inf is not a finite number"),
    ("t_settle_100p_right_8_ns = 230", "t_settle_100p_right_8_ns = 2.3.0",
     "printed no 't_settle_100p_right_8_ns = number' line"),
    ("t_settle_100p_right_8_ns = 230", "t_settle_100p_right_8_ns = -1e999", "t_settle_100p_right_8_ns = -inf is not"),
    ("t_settle_100p_right_8_ns = 230", "t_settle_100p_right_8_ns = 0", "the simulated figure is zero"),
    ("t_settle_100p_right_8_ns = 230\n", "", "printed neither t_settle_100p_right_8_ns nor"),
    ("step_100p_right_9_mv = 9.0", "step_100p_right_9_mv = 9..0", "printed no 'step_100p_right_9_mv = number' line"),
    ("dev_100p_right_10_mv = -2.7\n", "dev_100p_right_10_mv = -2.7\nt_settle_100p_right_10_ns = 200\n",
     "also called slot 10 of 100p_right under the floor"),
])
def test_missing_or_garbled_input_fails(fast, tmp_path, capsys, old, new, msg):
    text = run_text({"100p_right": THREE_STEPS}, {("100p_right", p): 230 for p in (7, 8, 9)})
    assert text.count(old) == 1
    code, figs, err = post_run(tmp_path, capsys, text.replace(old, new))
    assert code == 2 and not figs
    assert err.startswith("post readout: no prediction figures: ") and msg in err


def test_missing_workload_run_or_converter_fails(tt, fast, tmp_path, capsys, monkeypatch):
    text = "".join(line + "\n" for line in run_text().splitlines() if "1u_left" not in line)
    code, figs, err = post_run(tmp_path, capsys, text)
    assert code == 2 and not figs and "the run printed no step_1u_left_N_mv line" in err
    code, figs, err = post_run(None, capsys)
    assert code == 2 and not figs and "SIGNOFF_DIR is not set" in err
    code, figs, err = post_run(tmp_path / "none", capsys)
    assert code == 2 and not figs and "run.log: no such file" in err
    monkeypatch.setattr(post, "readout_converter", lambda corner, args: (tt, dict(IV, zt=0.0)))
    code, figs, err = post_run(tmp_path, capsys, run_text())
    assert code == 2 and not figs and "the predicted transimpedance 0.0 ohm is not above zero" in err


def test_output_stage_short_of_the_iv_peak_is_still_predicted(tmp_path, capsys, monkeypatch):
    """MSRC at 3 of its 13 fingers cannot source the iv bench's peak at tt (5.6 uA against 5.625 uA),
    which iv.figures refuses; the readout's 18 mV step needs 0.2 uA and is predicted."""
    monkeypatch.chdir(ROOT)
    text = (ROOT / post.IV_SIZES).read_text()
    assert text.count("nf = 13") == 1
    sizes = tmp_path / "iv.sizes.toml"
    sizes.write_text(text.replace("nf = 13", "nf = 3"))
    with pytest.raises(EquationError, match="cannot source"):
        iv.predict(read_corners(SPEC)["tt"], sizes_path=sizes, spec_path=SPEC, tables_dir=ROOT / "build" / "tables",
                   bias_sizes=ROOT / "design" / "bias.sizes.toml", tile_sizes=ROOT / "design" / "column.sizes.toml")
    (tmp_path / "run.log").write_text(run_text({"100p_right": FALL_AT_8}, {("100p_right", 8): 230}))
    code = post.main(["readout", "--iv-sizes", str(sizes)], env_for(tmp_path))
    cap = capsys.readouterr()
    figs = spice.values(cap.out)
    assert code == 0 and cap.err == ""
    assert figs["t_settle_pred_100p_right_8_ns"] > 0 and figs["tau_pred_100p_right_8_ns"] > 0
