"""The iv bench's measures against a behavioural stand-in of col_iv, its post script, and its loop gain
on the rendered col_iv against other readings."""
import math
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from thalamsize import specification, spice
from thalamsize.equations import post, read_corners

from conftest import BIAS_STANDIN, ROOT, SIZES, SPEC, STANDIN_OPTIONS

CASES = ROOT / "tests" / "cases"
VDD = 3.3
# the stand-in's transimpedance (ohm) and supply resistor
R0 = 1e5
RDD = 1e5
# the stand-in's loop: gain, BUS's source resistance and INN's load (ohm)
GAIN = 999
R_BUS = 1
R_INN = 1e9
NO_FALL = "no t_fall"
NO_RISE = "no t_rise"


# helpers

@pytest.fixture(scope="module")
def bench(rendered):
    """The rendered deck and the sweep and step times the measures below are written for."""
    text = (rendered / "benches" / "iv.sp").read_text()
    cond = specification.load(SPEC).conditions
    sweeps = re.findall(r"^dc ibus 0 (\S+) (\S+)$", text, re.M)
    steps = re.search(r"^Ibus 0 bus dc 0 pwl\(0 0 (\S+)n (\S+) (\S+)n \2 (\S+)n (\S+) (\S+)n \5 (\S+)n \2\)$",
                      text, re.M)
    assert len(sweeps) == 2 and steps, "the bench's sweeps or steps are not where the tests read them"
    (low_end, low_step), (high_end, step) = ((float(a), float(b)) for a, b in sweeps)
    ramp, low, fall, fall_end, high, rise, rise_end = (float(x) for x in steps.groups())
    peak = cond["iv_bus_peak"]
    assert -low == high == peak
    # from zero current out to each end
    assert step == pytest.approx(peak / 40) and -low_step == step
    assert -low_end == pytest.approx(high_end) == pytest.approx(50 * step)
    assert fall_end - fall == rise_end - rise == 1
    # the ramp to -iv_bus_peak, then 1 us there before the first step
    assert ramp < fall and fall - ramp >= 990
    return {"text": text, "step": step, "edge_ns": fall_end - fall, "rise_ns": rise}


def pwl(points):
    pairs = [f"{x:.12g}, {v:.12g}" for x, v in points]
    return "\n+ , ".join(", ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6))


def vout_points(slopes, step):
    """(bus current in uA, VREF - V_OUT) at each of the 101 sweep points, each segment k at
    slopes[k] ohm, zero at the middle point, flat beyond both ends."""
    drop = [0.0]
    for s in slopes:
        drop.append(drop[-1] + s * step)
    mid = drop[50]
    pts = [((k - 50) * step * 1e6, d - mid) for k, d in enumerate(drop)]
    return [(pts[0][0] - 10, pts[0][1])] + pts + [(pts[-1][0] + 10, pts[-1][1])]


def poles(name, node, hz):
    """Cards of buffered RC poles at `hz` (Hz) from `node` to node `name`N, N the count."""
    cards, prev = [], node
    for k, f in enumerate(hz, 1):
        cards += [f"E{name}{k} {name}b{k} VSS {prev} VSS 1", f"R{name}{k} {name}b{k} {name}{k} 1k",
                  f"C{name}{k} {name}{k} VSS {1 / (2 * math.pi * 1e3 * f):.9g}"]
        prev = f"{name}{k}"
    return cards, prev


def iv_cell(slopes, step, tau_fall, tau_rise, switch_ns, ring="", inn_poles=(), ref_poles=()):
    """col_iv stand-in: BUS = GAIN (VREF - INN) + 1 V through R_BUS, INN and VREF each through its
    buffered poles (Hz), so BUS sits at VREF = 1 V; INN loaded by R_INN to 1 V, which draws no current
    from the bus there; V_OUT = VREF less the bus current through
    `slopes`, reached through 1 pF with tau_fall (s) up to switch_ns and tau_rise after, plus the
    transient source `ring`. The ring is a source and not a term in `time`, since ngspice sets a
    B-source's `time` to the swept value in a DC sweep."""
    taus = [(0, tau_fall / 1e-12), (switch_ns * 1e-9, tau_fall / 1e-12), ((switch_ns + 1) * 1e-9, tau_rise / 1e-12),
            (1, tau_rise / 1e-12)]
    inn_cards, inn = poles("pin", "INN", inn_poles)
    ref_cards, ref = poles("pref", "VREF", ref_poles)
    loop = "\n".join(inn_cards + ref_cards)
    return f"""* behavioural stand-in for col_iv (a test fixture, never a cell)
.subckt col_iv VDD VDDPH VSS VBP VREF INN BUS OUT
{loop}
Vhold hold VSS 1
Rinn INN hold {R_INN:g}
Vsense BUS bs 0
Rbus bs bd {R_BUS:g}
Bbus bd VSS V = {GAIN}*(v({ref}) - v({inn})) + 1
Hus ius VSS Vsense 1e6
Btarget target VSS V = v(VREF) - pwl(v(ius), {pwl(vout_points(slopes, step))})
Bfollow VSS follow I = (v(target) - v(follow)) / pwl(time, {pwl(taus)})
Cfollow follow VSS 1p
Vring ring VSS dc 0 {ring}
Bout OUT VSS V = v(follow) + v(ring)
Rdd VDD VSS {RDD:g}
Rddph VDDPH VSS {RDD:g}
.ends col_iv
"""


def run_bench(bench, cell, folder):
    """(figures, output) of the rendered iv bench on the stand-in text `cell` and BIAS_STANDIN."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "standin.spice").write_text(cell + "\n" + BIAS_STANDIN)
    title, body = bench["text"].split("\n", 1)
    body = body.replace("{vdd}", f"{VDD:g}")
    assert "{" not in body
    out = spice.run(f"{title}\n{STANDIN_OPTIONS}.include {folder / 'standin.spice'}\n{body}", folder)
    return spice.values(out), out


def tau_for(t_ns, edge_ns=1.0):
    """The time constant (s) of a follower of a linear ramp of edge_ns that enters 1 % of the step
    t_ns after the ramp starts."""
    lo, hi = 1e-9, 1e-5
    for _ in range(200):
        tau = math.sqrt(lo * hi)
        if settle_ns(tau, edge_ns) < t_ns:
            lo = tau
        else:
            hi = tau
    return tau


def settle_ns(tau, edge_ns=1.0):
    """1 % settling by hand: after the ramp the error is (tau / edge) (e^(edge / tau) - 1) e^(-t / tau)."""
    te = edge_ns * 1e-9
    return 1e9 * tau * math.log(100 * tau / te * math.expm1(te / tau))


# the benches' circuit

IV_PORTS = "VDD VDDPH VSS VBP VREF INN BUS OUT".split()


def cards(text):
    """The circuit's cards, less the title, comments and the control section."""
    circuit = text.split("\n.control\n")[0]
    return [l.split() for l in circuit.split("\n")[1:] if l.strip() and not l.strip().startswith("*")]


@pytest.mark.parametrize("name", ["iv", "iv_mc"])
def test_bench_circuit(rendered, name):
    """col_iv by name, VBP from one col_bias on its own supply, VREF, the bus capacitor and (iv) the
    bus current source into BUS at zero for the operating point and the Tian probe from BUS to INN,
    (iv_mc) INN joined to BUS."""
    cond = specification.load(SPEC).conditions
    lines = cards((rendered / "benches" / f"{name}.sp").read_text())
    inst = [w for w in lines if w[0][0] in "Xx"]
    dut = [w for w in inst if w[-1] == "col_iv"]
    bias = [w for w in inst if w[-1] == "col_bias"]
    assert len(inst) == 2 and len(dut) == 1 and len(bias) == 1
    node = dict(zip(IV_PORTS, dut[0][1:-1]))
    vddb, vss, vbp = bias[0][1:-1]
    assert vss == node["VSS"] == "0" and vbp == node["VBP"] and vddb not in (node["VDD"], node["VDDPH"])

    def users(n):
        return sorted(w[0] for w in lines if n in w[1:3] or (w[0][0] in "Xx" and n in w[1:-1]))

    assert users(vbp) == sorted([bias[0][0], dut[0][0]])
    sources = {w[0]: w for w in lines if w[0][0] in "VvIiCc"}
    vref = [w for w in sources.values() if w[0][0] in "Vv" and w[1:3] == [node["VREF"], "0"]]
    assert len(vref) == 1 and float(vref[0][3] if vref[0][3] != "dc" else vref[0][4]) == cond["vref"]
    cap = [w for w in sources.values() if w[0][0] in "Cc"]
    assert len(cap) == 1 and cap[0][1:3] == [node["BUS"], "0"] and float(cap[0][3]) == cond["bus_cap"]
    current = [w for w in sources.values() if w[0][0] in "Ii"]
    if name == "iv":
        bus = [w for w in current if w[3:5] == ["dc", "0"] and w[5].startswith("pwl(")]
        probe = [w for w in current if w[3:] == ["dc", "0", "ac", "0"]]
        assert len(current) == 2 and len(bus) == len(probe) == 1
        assert bus[0][1:3] == probe[0][1:3] == ["0", node["BUS"]]
        tian = [w for w in sources.values() if w[0][0] in "Vv" and w[1:3] == [node["INN"], node["BUS"]]]
        assert len(tian) == 1 and tian[0][3:] == ["dc", "0", "ac", "0"]
        assert node["INN"] != node["BUS"] and users(node["INN"]) == sorted([dut[0][0], tian[0][0]])
        current += tian
    else:
        assert not current and node["INN"] == node["BUS"]
    assert users(node["BUS"]) == sorted([dut[0][0], cap[0][0]] + [w[0] for w in current])


# measures on the stand-in

def slopes_with(changes):
    """100 segments at R0, those in `changes` {segment: relative change} changed."""
    return [R0 * (1 + changes.get(k, 0.0)) for k in range(100)]


# segment changes, settling times (ns, None for a step that never settles), and the figures by hand
MEASURES = {
    # droop past the limit near the negative end, the larger change first; the fall just past 500 ns
    "fall_past": dict(changes={2: 0.0101, 97: -0.006}, fall=505.0, rise=495.0, droop=1.01, lin=0.0),
    # droop inside near the positive end, the larger change second; the rise just past 500 ns
    "rise_past": dict(changes={2: -0.006, 97: 0.0099}, fall=495.0, rise=505.0, droop=0.99, lin=0.0),
    # a bow inside +-iv_bus_peak; the fall never settles
    "fall_never": dict(changes={**{k: 0.05 for k in range(20, 30)}, **{k: -0.05 for k in range(30, 40)}},
                       fall=None, rise=300.0, droop=5.0, lin=0.625),
    # the rise rings for good
    "rise_rings": dict(changes={}, fall=300.0, rise=None, droop=0.0, lin=0.0),
}


@pytest.fixture(scope="module")
def measure_runs(bench, tmp_path_factory):
    runs = {}
    for name, c in MEASURES.items():
        tau_f = 10e-6 if c["fall"] is None else tau_for(c["fall"], bench["edge_ns"])
        tau_r = tau_for(300.0 if c["rise"] is None else c["rise"], bench["edge_ns"])
        # a ring of 20 mV from the end of the rising edge, or none
        amplitude = 0.02 if c["rise"] is None else 0
        ring = f"sin(0 {amplitude} 1e7 {bench['rise_ns'] + bench['edge_ns']:g}n)"
        cell = iv_cell(slopes_with(c["changes"]), bench["step"], tau_f, tau_r, bench["rise_ns"] - 50, ring)
        runs[name] = run_bench(bench, cell, tmp_path_factory.mktemp(f"iv_{name}"))
    return runs


@pytest.mark.parametrize("name", sorted(MEASURES))
def test_droop_largest_change_either_order(measure_runs, name):
    figs, _ = measure_runs[name]
    assert figs["zt_kohm"] == pytest.approx(R0 / 1e3, rel=1e-6)
    assert figs["zt_droop_pct"] == pytest.approx(MEASURES[name]["droop"], abs=1e-4)


@pytest.mark.parametrize("name", sorted(MEASURES))
def test_linearity_and_swing_at_the_ends(measure_runs, bench, name):
    figs, _ = measure_runs[name]
    pts = vout_points(slopes_with(MEASURES[name]["changes"]), bench["step"])
    assert figs["lin_err_pct"] == pytest.approx(MEASURES[name]["lin"], abs=1e-4)
    assert figs["vout_low_v"] == pytest.approx(1 - pts[-2][1], abs=1e-5)
    assert figs["vout_high_v"] == pytest.approx(1 - pts[1][1], abs=1e-5)


@pytest.mark.parametrize("name", sorted(MEASURES))
def test_settling_of_each_step(measure_runs, name):
    """t_fall_ns and t_rise_ns from the start of each step, each in its own sense; a step that never
    settles prints its line and no figure, and the other step stands."""
    figs, out = measure_runs[name]
    c = MEASURES[name]
    for fig, want, missing in (("t_fall_ns", c["fall"], NO_FALL), ("t_rise_ns", c["rise"], NO_RISE)):
        if want is None:
            assert fig not in figs and missing in out
        else:
            assert figs[fig] == pytest.approx(want, abs=1.0), fig
            assert missing not in out


def test_offset_and_supply(measure_runs):
    figs, out = measure_runs["fall_past"]
    assert figs["offset_uv"] == pytest.approx(0, abs=1e-3) and figs["offset_signed_uv"] == pytest.approx(0, abs=1e-3)
    assert figs["idd_iv_ua"] == pytest.approx(2e6 * VDD / RDD, rel=1e-6)
    # the stand-in's loop gain is GAIN at every frequency, both ways
    assert "pm_deg" not in figs and "no pm or fc" in out
    assert "pm_closed_deg" not in figs and "no closed-loop pm or fc" in out
    assert figs["dc_gain_db"] == pytest.approx(20 * math.log10(GAIN), abs=1e-3)


# loop gain on the stand-in with poles: VREF's path lacks INN's second pole, so the closed-loop
# reading, T = H / (1 - H), departs from the probe's
INN_POLES = (1e4, 3e7)
REF_POLES = (1e4,)


def response(hz, f):
    return np.prod([1 / (1 + 1j * f / p) for p in hz], axis=0)


def margin(t, f):
    """(pm in deg, fc in MHz) at the first fall of |t| through one on the grid f (Hz)."""
    k = int(np.argmax(np.abs(t) < 1))
    assert k > 0
    a, b = np.log10(np.abs(t[k - 1])), np.log10(np.abs(t[k]))
    w = a / (a - b)
    fc = 10 ** (np.log10(f[k - 1]) + w * (np.log10(f[k]) - np.log10(f[k - 1])))
    tc = np.interp(np.log10(fc), np.log10(f[k - 1:k + 1]), np.unwrap(np.angle(t[k - 1:k + 1])))
    return 180 + math.degrees(tc), fc / 1e6


def test_loop_gain_by_the_probe_and_from_the_closed_loop(bench, tmp_path):
    cell = iv_cell(slopes_with({}), bench["step"], tau_for(300.0), tau_for(300.0), bench["rise_ns"] - 50,
                   inn_poles=INN_POLES, ref_poles=REF_POLES)
    figs, _ = run_bench(bench, cell, tmp_path)
    f = np.logspace(0, 9, 90001)
    probe = GAIN * response(INN_POLES, f) * R_INN / (R_INN + R_BUS)
    h = GAIN * response(REF_POLES, f) / (1 + probe)
    closed = h / (1 - h)
    pm, fc = margin(probe, f)
    pm_closed, fc_closed = margin(closed, f)
    assert pm_closed - pm > 5 and fc_closed / fc > 1.3
    # 20 points a decade, read log-linear
    assert figs["pm_deg"] == pytest.approx(pm, abs=0.2) and figs["fc_mhz"] == pytest.approx(fc, rel=0.01)
    assert figs["pm_closed_deg"] == pytest.approx(pm_closed, abs=0.2)
    assert figs["fc_closed_mhz"] == pytest.approx(fc_closed, rel=0.01)
    assert figs["dc_gain_db"] == pytest.approx(20 * math.log10(abs(probe[0])), abs=1e-3)


# post script

PRED = {"r_f": 1.0e5, "zt": 1.0e5, "a0_db": 100.0, "fc_hz": 7e6, "pm_deg": 60.0, "t_settle_ns": 200.0,
        "slew_v_per_us": 5.0, "vout_low_v": 0.2, "vout_high_v": 2.9, "i_bus_bound": 4e-6, "offset_sys_v": 1e-5,
        "offset_sigma_v": 5e-4, "idd_a": 30e-6}
LOG = """idd_iv_ua = 33
zt_kohm = {zt}
pm_deg = 66
fc_mhz = 7.7
pm_closed_deg = 71
fc_closed_mhz = 8.1
t_fall_ns = 150
t_rise_ns = 250
"""


def env_for(run_dir):
    return {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27",
            "SIGNOFF_DIR": str(run_dir)}


def post_run(tmp_path, monkeypatch, capsys, log, pred=PRED):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(post, "iv_prediction", lambda corner, args: dict(pred))
    (tmp_path / "run.log").write_text(log)
    code = post.main(["iv"], env_for(tmp_path))
    cap = capsys.readouterr()
    return code, spice.values(cap.out), cap.err


@pytest.mark.parametrize("zt,err", [(105.01, 5.01), (94.99, 5.01), (104.99, 4.99)])
def test_post_iv_zt_error_against_the_prediction(tmp_path, monkeypatch, capsys, zt, err):
    code, figs, _ = post_run(tmp_path, monkeypatch, capsys, LOG.format(zt=zt))
    assert code == 0
    assert figs["zt_pred_err_pct"] == pytest.approx(err, abs=1e-6)
    assert figs["pm_pred_deg"] == 60 and figs["fc_pred_mhz"] == 7 and figs["idd_pred_ua"] == pytest.approx(30)
    assert figs["t_settle_pred_ns"] == 200 and figs["vout_low_pred_v"] == 0.2
    # against the probe's figures, not the closed-loop reading's
    assert figs["pm_pred_err_pct"] == pytest.approx(100 * 6 / 66)
    assert figs["fc_pred_err_pct"] == pytest.approx(100 * 0.7 / 7.7)
    # the slower step
    assert figs["t_settle_pred_err_pct"] == pytest.approx(20)
    assert figs["idd_pred_err_pct"] == pytest.approx(100 * 3 / 33)


@pytest.mark.parametrize("old,new,name", [
    ("zt_kohm = 100", "zt_kohm = 1.0.0", "zt_kohm"),
    ("zt_kohm = 100\n", "", "zt_kohm"),
    ("pm_deg = 66\n", "", "pm_deg"),
    ("idd_iv_ua = 33", "idd_iv_ua = nan", "idd_iv_ua"),
    ("t_rise_ns = 250", "t_rise_ns = 2.5e2e", "t_rise_ns"),
])
def test_post_iv_refuses_a_missing_or_garbled_line(tmp_path, monkeypatch, capsys, old, new, name):
    log = LOG.format(zt=100)
    assert old in log
    code, figs, err = post_run(tmp_path, monkeypatch, capsys, log.replace(old, new))
    assert code == 2 and not figs
    assert f"'{name} = number'" in err


def test_post_iv_where_the_bench_withheld_figures(tmp_path, monkeypatch, capsys):
    """The bench's own lines for a loop that never falls through unity and a step that never settles:
    the predictions print and those errors do not."""
    log = LOG.format(zt=100).replace("pm_deg = 66\nfc_mhz = 7.7\n", "").replace("t_rise_ns = 250\n", "")
    log += ("iv bench: the loop gain does not fall through unity between 1 Hz and 1e+09 Hz, no pm or fc\n"
            "iv bench: V_OUT not within 1 % of the rising step of its final value for the last 1000 ns of "
            "the hold, no t_rise\n")
    code, figs, _ = post_run(tmp_path, monkeypatch, capsys, log)
    assert code == 0
    assert "pm_pred_err_pct" not in figs and "fc_pred_err_pct" not in figs and "t_settle_pred_err_pct" not in figs
    assert figs["pm_pred_deg"] == 60 and figs["zt_pred_err_pct"] == 0


def test_post_iv_reads_the_benchs_own_lines(bench):
    for words in post.IV_WITHHELD.values():
        assert words in bench["text"], words
    closed = [l for l in bench["text"].split("\n") if "closed-loop pm" in l]
    assert len(closed) == 1 and not any(w in closed[0] for w in post.IV_WITHHELD.values())


def test_post_iv_closed_loop_line_withholds_no_probe_figure(tmp_path, monkeypatch, capsys):
    """The bench's line for a closed-loop reading that never falls through unity, with the probe's
    pm_deg missing: refused, not taken for the probe's own line."""
    log = LOG.format(zt=100).replace("pm_deg = 66\n", "").replace("pm_closed_deg = 71\nfc_closed_mhz = 8.1\n", "")
    log += "iv bench: the closed-loop reading of the loop gain does not fall through unity, no closed-loop pm or fc\n"
    code, figs, err = post_run(tmp_path, monkeypatch, capsys, log)
    assert code == 2 and not figs and "'pm_deg = number'" in err


def test_post_iv_refuses_a_prediction_without_a_key(tmp_path, monkeypatch, capsys):
    pred = {k: v for k, v in PRED.items() if k != "fc_hz"}
    code, figs, err = post_run(tmp_path, monkeypatch, capsys, LOG.format(zt=100), pred)
    assert code == 2 and not figs and "'fc_hz'" in err



def test_post_iv_without_a_settling_prediction(tmp_path, monkeypatch, capsys):
    """An unstable loop has no settling prediction: the rest is printed and the reason said; a
    missing settling figure without a reason is refused."""
    pred = dict(PRED, t_settle_ns=None, settle_refused="tt: the closed loop has a pole in the right half plane")
    code, figs, err = post_run(tmp_path, monkeypatch, capsys, LOG.format(zt=100), pred)
    assert code == 0 and "zt_pred_err_pct" in figs and "pm_pred_deg" in figs
    assert "t_settle_pred_ns" not in figs and "t_settle_pred_err_pct" not in figs
    assert "no settling prediction: tt: the closed loop has a pole" in err
    code, figs, err = post_run(tmp_path, monkeypatch, capsys, LOG.format(zt=100), dict(PRED, t_settle_ns=None))
    assert code == 2 and not figs

# loop gain of the rendered cell three ways (runs IV-LG3 at tt and IV-LG4 at ss_cold)

# The bench's Tian probe from BUS to INN reads 52.47 and 50.08 deg at 9.08 and 6.67 MHz, 101.16 and
# 103.90 dB at 1 Hz; a Tian probe from OUT to RF and CF on a split copy reads the same to four digits.
# The LC break at INN reads 57.25 and 54.67 deg at 11.47 and 8.21 MHz: it moves MINN's gate (0.30 pF at
# tt, beside the bus's 0.25 pF) off BUS onto the injection. Method one reads 58.00 and 54.48 deg at
# 9.27 and 6.76 MHz, as the OTA's two inputs do not see equal and opposite gains near the crossover.
PROBES_PM_DEG = 0.05
PROBES_FC = 0.002
DC_GAIN_DB = 0.01
LC_PM_DEG = (3.0, 7.0)
LC_FC = (0.15, 0.35)
CLOSED_PM_DEG = (3.0, 8.0)
CLOSED_FC = (0.0, 0.05)


def corner_header(corner) -> str:
    """The kit's libraries as signoff loads them at the corner; the limits file gives cap as res."""
    return (f".lib cornerMOShv.lib mos_{corner.process}\n.lib cornerRES.lib res_{corner.res}\n"
            f".lib cornerCAP.lib cap_{corner.res}\n.option gmin=1e-15\n.temp {corner.temp:g}\n"
            f".param vdd={corner.vdd:g}\n")


def tian_cell(text: str) -> str:
    """The rendered col_iv as col_iv_tian, RF and CF on a port OUTF of their own."""
    head = ".subckt col_iv VDD VDDPH VSS VBP VREF INN BUS OUT"
    assert text.count(head) == 1 and text.count(".ends col_iv") == 1
    text = text.replace(head, head.replace("col_iv", "col_iv_tian") + " OUTF").replace(".ends col_iv", ".ends col_iv_tian")
    text, n = re.subn(r"^(X(?:RF|CF)) OUT BUS ", r"\1 OUTF BUS ", text, flags=re.M)
    assert n == 2, "RF and CF are not where the probe splits OUT"
    return text


def case_deck(name: str, corner, cells, cond) -> str:
    deck = (CASES / name).read_text()
    deck = deck.replace(".lib cornerMOShv.lib {mos}\n.lib cornerRES.lib {res}\n.lib cornerCAP.lib {cap}\n"
                        ".option gmin=1e-15\n.temp {temp}\n", corner_header(corner))
    for key, value in dict(cells=cells, vref=cond["vref"], bus_cap=cond["bus_cap"]).items():
        assert "{" + key + "}" in deck, key
        deck = deck.replace("{" + key + "}", str(value))
    # vdd is the header's parameter
    assert set(re.findall(r"\{\w+\}", deck)) == {"{vdd}"}
    return deck


@pytest.fixture(scope="module")
def loop_runs(rendered, bench, tmp_path_factory):
    """corner -> (the bench's figures, the probe at OUT's, the LC break's) at tt and ss_cold."""
    cond = specification.load(SPEC).conditions
    folder = tmp_path_factory.mktemp("loop")
    cells = folder / "cells.spice"
    iv = (rendered / "cells" / "col_iv.spice").read_text()
    bias = (rendered / "cells" / "col_bias.spice").read_text()
    cells.write_text(iv + "\n" + tian_cell(iv) + "\n" + bias)
    title, body = bench["text"].split("\n", 1)
    jobs = []
    for name in ("tt", "ss_cold"):
        corner = read_corners(SPEC)[name]
        jobs += [(f"{title}\n{corner_header(corner)}.include {cells}\n{body}", folder / name / "bench"),
                 (case_deck("col_iv_tian.sp", corner, cells, cond), folder / name / "tian"),
                 (case_deck("col_iv_lc_break.sp", corner, cells, cond), folder / name / "lc")]
    with ThreadPoolExecutor(3) as pool:
        runs = list(pool.map(lambda a: spice.values(spice.run(*a)), jobs))
    return {"tt": runs[:3], "ss_cold": runs[3:]}


@pytest.mark.parametrize("corner_name", ["tt", "ss_cold"])
def test_probe_at_bus_against_a_probe_at_out(loop_runs, corner_name):
    bench, tian, _ = loop_runs[corner_name]
    assert bench["pm_deg"] == pytest.approx(tian["pm_tian_deg"], abs=PROBES_PM_DEG)
    assert bench["fc_mhz"] == pytest.approx(tian["fc_tian_mhz"], rel=PROBES_FC)
    assert bench["dc_gain_db"] == pytest.approx(tian["dc_gain_tian_db"], abs=DC_GAIN_DB)


@pytest.mark.parametrize("corner_name", ["tt", "ss_cold"])
def test_lc_break_at_inn_reads_above_the_probe(loop_runs, corner_name):
    bench, _, lc = loop_runs[corner_name]
    assert lc["dc_gain_lc_db"] == pytest.approx(bench["dc_gain_db"], abs=DC_GAIN_DB)
    assert LC_PM_DEG[0] < lc["pm_lc_deg"] - bench["pm_deg"] < LC_PM_DEG[1], (lc["pm_lc_deg"], bench["pm_deg"])
    assert LC_FC[0] < lc["fc_lc_mhz"] / bench["fc_mhz"] - 1 < LC_FC[1], (lc["fc_lc_mhz"], bench["fc_mhz"])


@pytest.mark.parametrize("corner_name", ["tt", "ss_cold"])
def test_closed_loop_reads_above_the_probe(loop_runs, corner_name):
    bench, _, _ = loop_runs[corner_name]
    pm, closed = bench["pm_deg"], bench["pm_closed_deg"]
    assert CLOSED_PM_DEG[0] < closed - pm < CLOSED_PM_DEG[1], (closed, pm)
    fc, fc_closed = bench["fc_mhz"], bench["fc_closed_mhz"]
    assert CLOSED_FC[0] < fc_closed / fc - 1 < CLOSED_FC[1], (fc_closed, fc)
