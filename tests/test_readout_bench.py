"""The readout bench's settling figures against a behavioural stand-in of col_array16 whose output
follows a waveform in time set by each test."""
import math
import re
import tomllib

import pytest

from thalamsize import specification, spice

from conftest import LIMITS, SPEC, standin_deck

N = 16
VDD = 3.3
VREF = 1.0
# the workloads in the bench's order: (name, step, bright side)
LOADS = [("100p_right", 1e-10, "right"), ("100p_left", 1e-10, "left"),
         ("1u_right", 1e-6, "right"), ("1u_left", 1e-6, "left")]
NAMES = [name for name, *_ in LOADS]
# the decoder: pixel 6 selected at the operating point, then slots 7 to 10 from LEAD_NS (ns)
SLOTS = [7, 8, 9, 10]
LEAD_NS = 100
SLOT_NS = 2000
MID_NS = 1000
STOP_NS = LEAD_NS + SLOT_NS * len(SLOTS)
# the bench's bound on a workload's time points, four a 20 ns step
MOST_POINTS = 4 * STOP_NS // 20
FLOOR_MV = 1.0
# the ringing case's period (ns), a whole number of half periods in 1 us
RING_NS = 1000
# settle_err of a slot against the waveform's: the bench interpolates between time points some
# 20 ns apart, which moved the error at select + 1 us by at most 0.13 % of itself over the cases below
ERR_REL = 2e-3
# t_settle against the waveform's own 1 % crossing (ns), at most 0.33 ns apart over the same cases
SETTLE_ABS_NS = 2.0


# helpers

@pytest.fixture(scope="module")
def deck(rendered):
    """The rendered readout bench, after a check that its conditions are the ones the stand-in and
    the cases below are written for."""
    cond = specification.load(SPEC).conditions
    assert cond["edge_background"] == 1e-12 and cond["readout_steps"] == [1e-10, 1e-6]
    assert cond["vref"] == VREF and cond["slot_us"] * 1000 == SLOT_NS
    assert cond["settle_floor_mv"] == FLOOR_MV
    return (rendered / "benches" / "readout.sp").read_text()


def limit() -> float:
    """The settle_1us row's maximum (% of the step)."""
    rows = [r for r in tomllib.loads(LIMITS.read_text())["spec"] if r["name"] == "settle_1us"]
    assert len(rows) == 1 and rows[0]["figure"] == "readout.settle_err_pct"
    return rows[0]["max"]


def slot_ns(p):
    return LEAD_NS + SLOT_NS * (p - SLOTS[0])


def tau_for(err_pct):
    """The time constant (ns) of an exponential that is err_pct of its slot's step off the slot's end
    1 us after select: with x = exp(-1 us / tau) that error is x / (1 + x)."""
    return MID_NS / math.log((100 - err_pct) / err_pct)


def waveform(slots, lead=0.0, drift=0.0):
    """V_OUT - VREF (mV) of one workload: `lead` mV at the first select after a ramp of `drift` mV
    over the lead, then in each of slots 7 to 10, from (step, tau) or (step, tau, ring), an
    exponential of tau ns from where the slot before ended that moves `step` mV by the slot's end,
    plus `ring` mV of a sine of RING_NS, which is zero at select, at 1 us and at the slot's end."""
    segments, start = [], lead
    for p, (step, tau, *ring) in zip(SLOTS, slots, strict=True):
        level = start + step / (1 - math.exp(-SLOT_NS / tau))
        segments.append((slot_ns(p), start, level, tau, ring[0] if ring else 0.0))
        start += step
    return {"lead": lead, "drift": drift, "segments": segments}


def value(wave, t):
    """The waveform at t ns (mV)."""
    if t < LEAD_NS:
        return wave["lead"] + wave["drift"] * (t - LEAD_NS) / LEAD_NS
    t0, start, level, tau, ring = [s for s in wave["segments"] if s[0] <= t][-1]
    return level + (start - level) * math.exp(-(t - t0) / tau) + ring * math.sin(2 * math.pi * (t - t0) / RING_NS)


def expression(wave):
    """The waveform as a B source's expression of time."""
    t = "time*1e9"
    text = None
    for t0, start, level, tau, ring in reversed(wave["segments"]):
        s = f"max({t} - {t0}, 0)"
        seg = f"{level:.15g} + ({start - level:.15g})*exp(-{s}/{tau:.15g})"
        if ring:
            seg += f" + {ring:.15g}*sin({2 * math.pi / RING_NS:.15g}*{s})"
        text = seg if text is None else f"({t} < {t0 + SLOT_NS} ? {seg} : {text})"
    lead = f"{wave['lead']:.15g} + {wave['drift']:.15g}*({t} - {LEAD_NS})/{LEAD_NS}"
    return f"({t} < {LEAD_NS} ? {lead} : {text})"


def expected(wave, p):
    """(dev_mv, step_mv, settle_err_pct, t_settle_ns) of slot p by the waveform itself; the 1 % time
    is the last crossing of the band, found on a 0.25 ns grid and then halved down to 1e-6 ns."""
    t0 = slot_ns(p)
    before, mid, end = value(wave, t0), value(wave, t0 + MID_NS), value(wave, t0 + SLOT_NS)
    band = 0.01 * abs(end - before)

    def outside(s):
        return abs(value(wave, t0 + s) - end) > band

    s = SLOT_NS
    while s > 0 and not outside(s):
        s -= 0.25
    settle = 0.0
    if s > 0:
        low, high = s, s + 0.25
        while high - low > 1e-6:
            low, high = ((low + high) / 2, high) if outside((low + high) / 2) else (low, (low + high) / 2)
        settle = low
    return end, end - before, 100 * abs(mid - end) / abs(end - before), settle


def pwl(points):
    pairs = [f"{t:.12g}n {v:.12g}" for t, v in points]
    return "\n+ ".join(" ".join(pairs[i:i + 8]) for i in range(0, len(pairs), 8))


def array_cell(waves, out=True, ripple=(), extra=()):
    """col_array16 stand-in: V_OUT = VREF + waves[workload] (mV), the workload told from the
    photocurrents at the two ends (the step and the bright side); `ripple` adds a 1 uV square wave
    with a corner at each of its times (ns), `extra` adds cards; without `out` nothing drives OUT."""
    lines = [
        "* behavioural stand-in for col_array16 in the readout bench (a test fixture, never a cell)",
        ".subckt col_array16 VDD VDDPH VSS VTRNS VGATE VREF OUT " + " ".join(
            [f"PD{k}" for k in range(N)] + [f"SEL{k}" for k in range(N)] + [f"SELB{k}" for k in range(N)]),
    ]
    lines += [f"Vpd{k} PD{k} VSS 0" for k in range(N)]
    lines += [
        "Hpd0 ipd0 VSS Vpd0 1",
        "Hpd15 ipd15 VSS Vpd15 1",
        "Bw w VSS V = 2*(abs(v(ipd0)) + abs(v(ipd15)) > 1e-8 ? 1 : 0) + (abs(v(ipd0)) > abs(v(ipd15)) ? 1 : 0)",
    ]
    lines += [f"Bwave{w} wave{w} VSS V = {expression(waves[name])}" for w, name in enumerate(NAMES)]
    if ripple:
        lines.append(f"Vripple ripple VSS pwl({pwl((t, 1e-3 * (i % 2)) for i, t in enumerate(ripple))})")
    if out:
        lines.append("Bout OUT VSS V = v(VREF) + 1e-3*(v(w) < 0.5 ? v(wave0) : (v(w) < 1.5 ? v(wave1) : "
                     "(v(w) < 2.5 ? v(wave2) : v(wave3))))" + (" + 1e-3*v(ripple)" if ripple else ""))
    lines += list(extra)
    lines.append(".ends col_array16")
    return "\n".join(lines) + "\n"


def run_bench(deck, cell, folder):
    """(figures, output) of the rendered readout bench on the stand-in text `cell`."""
    out = spice.run(standin_deck(deck, cell, folder), folder)
    return spice.values(out), out


def run_failing(deck, cell, folder):
    """(figures, output) of a run that must raise on ngspice's error."""
    with pytest.raises(spice.SpiceError):
        spice.run(standin_deck(deck, cell, folder), folder)
    out = (folder / "ngspice.out").read_text()
    return spice.values(out), out


def floor_line(out, p, name):
    """The step (mV) of the line that calls slot p of `name` under the floor, None for no line."""
    m = re.search(rf"^readout bench: slot {p} of {name}, a step of (\S+) mV, is under the floor of "
                  rf"{re.escape(str(FLOOR_MV))} mV and is not divided$", out, re.M)
    return None if m is None else float(m.group(1))


# the cases

# (step mV, tau ns) of slots 7 to 10 where a case sets nothing, each error near 0.1 %
QUIET = [(5.0, tau_for(0.1)), (-8.0, tau_for(0.15)), (3.0, tau_for(0.12)), (-4.0, tau_for(0.08))]


def case(changes=None):
    """A waveform for each workload, QUIET but for the slots in `changes` ({workload: {slot: (step,
    tau) or (step, tau, ring)}}), each workload with its own lead."""
    waves = {}
    for w, name in enumerate(NAMES):
        slots = dict(zip(SLOTS, QUIET))
        slots.update((changes or {}).get(name, {}))
        waves[name] = waveform([slots[p] for p in SLOTS], lead=2.0 * (w + 1))
    return waves


def levels():
    """Each workload at levels of its own, with a drift over the lead."""
    return {name: waveform([(3.0 + w, tau_for(0.1 + 0.05 * w)), (-(7.0 + 2 * w), tau_for(0.2)),
                            (11.0 - w, tau_for(0.3)), (-2.5 - w, tau_for(0.05))],
                           lead=-3.0 + 1.5 * w, drift=0.02 * (w + 1))
            for w, name in enumerate(NAMES)}


RUNS = {
    "inside": case({"1u_right": {8: (20.0, tau_for(0.99))}}),
    "past": case({"1u_right": {8: (20.0, tau_for(1.01))}}),
    "tau": case({"100p_left": {9: (-12.0, 150.0)}}),
    "order_a": case({"100p_right": {8: (15.0, tau_for(0.8))}, "1u_left": {9: (-6.0, tau_for(0.6))},
                     "100p_left": {10: (4.0, tau_for(0.3))}, "1u_right": {10: (-4.0, tau_for(0.2))}}),
    "order_b": case({"100p_right": {8: (15.0, tau_for(0.6))}, "1u_left": {9: (-6.0, tau_for(0.8))},
                     "100p_left": {10: (4.0, tau_for(0.2))}, "1u_right": {10: (-4.0, tau_for(0.3))}}),
    "others_largest": case({"100p_right": {8: (15.0, tau_for(0.8))},
                            "1u_left": {9: (-6.0, tau_for(0.6)), 10: (5.0, tau_for(0.9))}}),
    "signs": case({"100p_right": {8: (20.0, tau_for(0.5))}, "100p_left": {8: (-20.0, tau_for(0.5))},
                   "1u_right": {9: (2.0, tau_for(0.7))}, "1u_left": {9: (-2.0, tau_for(0.7))}}),
    "floor": case({"1u_right": {7: (0.99, tau_for(40))}, "1u_left": {7: (-0.99, tau_for(40))},
                   "100p_right": {9: (1.01, tau_for(0.6))}, "100p_left": {9: (-1.01, tau_for(0.55))}}),
    "levels": levels(),
    "ring": case({"1u_right": {8: (10.0, tau_for(0.2), 2.0)}}),
}
# the worst slot of a run: (settle_err_pct, slot, workload, settle_err_others_pct)
WORST = {
    "inside": (0.99, 8, "1u_right", 0.08),
    "past": (1.01, 8, "1u_right", 0.08),
    "order_a": (0.8, 8, "100p_right", 0.3),
    "order_b": (0.8, 9, "1u_left", 0.3),
    "others_largest": (0.9, 10, "1u_left", 0.9),
    "floor": (0.6, 9, "100p_right", 0.08),
}


@pytest.fixture(scope="module")
def runs(deck, tmp_path_factory):
    return {run: run_bench(deck, array_cell(waves), tmp_path_factory.mktemp(run)) for run, waves in RUNS.items()}


# the deck

def test_workloads_and_decoder(deck):
    """Four workloads in the bench's order, each a transient of its own to STOP_NS, and one pixel
    selected at a time: pixel 6 before LEAD_NS, then each of 7 to 10 for its slot."""
    body = deck.split("\n.control\n", 1)[1]
    blocks = re.findall(r"((?:^alter iph\d+ dc = \S+\n)+)^tran (.*)$", body, re.M)
    assert len(blocks) == len(LOADS)
    for (alters, tran), (name, step, side) in zip(blocks, LOADS):
        iph = dict(re.findall(r"^alter iph(\d+) dc = (\S+)$", alters, re.M))
        assert sorted(map(int, iph)) == list(range(N)), name
        assert [float(iph[str(k)]) for k in range(N)] == [
            step if (k >= N // 2) == (side == "right") else 1e-12 for k in range(N)], name
        assert tran == f"1n {STOP_NS}n 0 20n", name
    decoder = {}
    for k in range(N):
        m = re.search(rf"^Vsel{k} sel{k} 0 pwl\((.*)\)$", deck, re.M)
        assert m, k
        decoder[k] = [(float(t[:-1]), v == "{vdd}") for t, v in re.findall(r"(\S+n) (\S+)", m.group(1))]

    def selected(t):
        return [k for k, corners in decoder.items() if [on for at, on in corners if at <= t][-1]]

    assert selected(0) == selected(LEAD_NS) == [6]
    for p in SLOTS:
        for t in (slot_ns(p) + 1, slot_ns(p) + MID_NS, slot_ns(p) + SLOT_NS):
            assert selected(t) == [p], (p, t)
    assert selected(STOP_NS) == [SLOTS[-1]]


# levels and steps

@pytest.mark.parametrize("run", sorted(RUNS))
def test_levels_and_steps(runs, run):
    """dev_ at the lead and at each slot's end, step_ of each slot and lead_drift equal the waveform's,
    each workload's own, so the stand-in tells the workloads apart."""
    figs, _ = runs[run]
    for name in NAMES:
        wave = RUNS[run][name]
        assert figs[f"dev_{name}_6_mv"] == pytest.approx(wave["lead"], abs=1e-4), name
        assert figs[f"lead_drift_{name}_uv"] == pytest.approx(1000 * wave["drift"], abs=0.05), name
        for p in SLOTS:
            dev, step, _, _ = expected(wave, p)
            assert figs[f"dev_{name}_{p}_mv"] == pytest.approx(dev, rel=2e-5, abs=1e-4), (name, p)
            assert figs[f"step_{name}_{p}_mv"] == pytest.approx(step, rel=2e-5, abs=1e-4), (name, p)
    assert sorted(k for k in figs if k.startswith(("dev_", "step_"))) == sorted(
        [f"dev_{name}_6_mv" for name in NAMES] + [f"{kind}_{name}_{p}_mv" for kind in ("dev", "step")
                                                   for name in NAMES for p in SLOTS])


# each slot's error and 1 % time

@pytest.mark.parametrize("run", sorted(RUNS))
def test_each_slot_error_and_time(runs, run):
    """Every slot at or over the floor prints the waveform's error 1 us after select and its last
    crossing of the 1 % band."""
    figs, _ = runs[run]
    for name in NAMES:
        for p in SLOTS:
            _, step, err, settle = expected(RUNS[run][name], p)
            if abs(step) < FLOOR_MV:
                continue
            assert figs[f"settle_err_{name}_{p}_pct"] == pytest.approx(err, rel=ERR_REL), (name, p)
            assert figs[f"t_settle_{name}_{p}_ns"] == pytest.approx(settle, abs=SETTLE_ABS_NS), (name, p)


@pytest.mark.parametrize("run,err", [("inside", 0.99), ("past", 1.01)])
def test_error_either_side_of_the_limit(runs, run, err):
    """A slot 0.99 % and one 1.01 % off at select + 1 us print that error, as the slot's and as
    settle_err_pct, on their own side of settle_1us."""
    figs, _ = runs[run]
    assert figs["settle_err_1u_right_8_pct"] == pytest.approx(err, rel=ERR_REL)
    assert figs["settle_err_pct"] == pytest.approx(err, rel=ERR_REL)
    assert (figs["settle_err_pct"] > limit()) == (err > limit())


def test_settling_time_of_a_known_tau(runs):
    """An exponential of 150 ns settles to 1 % of its step at tau ln 100, less the little left at
    the slot's end."""
    figs, _ = runs["tau"]
    tau = 150.0
    crossing = -tau * math.log(0.01 + 0.99 * math.exp(-SLOT_NS / tau))
    assert crossing == pytest.approx(expected(RUNS["tau"]["100p_left"], 9)[3], abs=1e-3)
    assert figs["t_settle_100p_left_9_ns"] == pytest.approx(crossing, abs=SETTLE_ABS_NS)
    assert figs["t_settle_100p_left_9_ns"] == pytest.approx(tau * math.log(100), abs=3.0)


# the worst slot

@pytest.mark.parametrize("run", sorted(WORST))
def test_worst_slot(runs, run):
    """settle_err_pct, its slot and workload follow the largest error in either order, and
    settle_err_others_pct the largest of slot 10, the one slot that neither enters nor leaves
    pixel 7 or 8."""
    figs, out = runs[run]
    err, slot, name, others = WORST[run]
    assert figs["settle_err_pct"] == pytest.approx(err, rel=ERR_REL)
    assert figs["settle_worst_slot"] == slot
    assert re.findall(r"^readout bench: settle_err_pct comes from slot (\d+) of (\S+)$", out, re.M) == [
        (str(slot), name)]
    assert figs["settle_err_others_pct"] == pytest.approx(others, rel=ERR_REL)
    divided = [v for k, v in figs.items() if re.fullmatch(r"settle_err_.+_\d+_pct", k)]
    assert figs["settle_err_pct"] == max(divided)
    assert figs["settle_err_others_pct"] == max(figs[f"settle_err_{n}_10_pct"] for n in NAMES)


def test_rising_and_falling_steps_alike(runs):
    """A step up and the same step down, each the same fraction off at select + 1 us, print the
    same error and the same 1 % time."""
    figs, _ = runs["signs"]
    for up, down, p, err in (("100p_right", "100p_left", 8, 0.5), ("1u_right", "1u_left", 9, 0.7)):
        assert figs[f"step_{up}_{p}_mv"] > 0 > figs[f"step_{down}_{p}_mv"]
        assert figs[f"settle_err_{up}_{p}_pct"] == pytest.approx(figs[f"settle_err_{down}_{p}_pct"], rel=1e-5)
        assert figs[f"settle_err_{up}_{p}_pct"] == pytest.approx(err, rel=ERR_REL)
        assert figs[f"t_settle_{up}_{p}_ns"] == pytest.approx(figs[f"t_settle_{down}_{p}_ns"], abs=1e-3)


# the floor

def test_step_under_the_floor_is_named_and_not_divided(runs):
    """Steps of 0.99 mV either way, 40 % off at select + 1 us, are named under the floor, print no
    error or time and are not the worst; steps of 1.01 mV either way are divided."""
    figs, out = runs["floor"]
    for name, step in (("1u_right", 0.99), ("1u_left", -0.99)):
        assert floor_line(out, 7, name) == pytest.approx(step, abs=1e-4), name
        assert f"settle_err_{name}_7_pct" not in figs and f"t_settle_{name}_7_ns" not in figs, name
    for name, err in (("100p_right", 0.6), ("100p_left", 0.55)):
        assert floor_line(out, 9, name) is None, name
        assert figs[f"settle_err_{name}_9_pct"] == pytest.approx(err, rel=ERR_REL), name
    assert len(re.findall(r"under the floor", out)) == 2
    assert figs["settle_worst_slot"] == 9


def test_no_step_over_the_floor_fails(deck, tmp_path):
    """With every step under the floor in every workload, no settle_err_pct is printed."""
    flat = [(0.5, tau_for(0.1)), (-0.5, tau_for(0.1)), (0.9, tau_for(0.1)), (-0.9, tau_for(0.1))]
    figs, out = run_bench(deck, array_cell({name: waveform(flat) for name in NAMES}), tmp_path)
    assert "readout bench: no step reaches the floor, no settle_err_pct" in out
    assert len(re.findall(r"under the floor of", out)) == len(NAMES) * len(SLOTS)
    assert "settle_err_pct" not in figs and "settle_err_others_pct" not in figs


# missing or garbled waveforms

def test_undriven_output_fails(deck, tmp_path):
    """A stand-in that leaves OUT undriven: ngspice reports that V(OUT) does not exist, and neither
    a slot's error nor settle_err_pct is printed."""
    figs, out = run_failing(deck, array_cell(case(), out=False), tmp_path)
    assert re.search(r'^Error: RHS "v\(out\)" invalid$', out, re.M)
    assert not [k for k in figs if k.startswith(("settle_err", "dev_", "step_"))]


@pytest.mark.xfail(strict=True, reason="with V(OUT) missing the bench still prints t_settle_L_p_ns = 0 for "
                                       "every slot, a time it never measured")
def test_undriven_output_prints_no_settling_time(deck, tmp_path):
    figs, _ = run_failing(deck, array_cell(case(), out=False), tmp_path)
    assert not [k for k in figs if k.startswith("t_settle_")]


def test_too_many_time_points_fails(deck, tmp_path):
    """A ripple with a corner every 10 ns takes every workload over the bound of time points: each
    says so and settle_err_pct is withheld."""
    figs, out = run_bench(deck, array_cell(case(), ripple=[10.0 * i for i in range(STOP_NS // 10 + 1)]), tmp_path)
    for name in NAMES:
        assert figs[f"points_{name}"] > MOST_POINTS, name
        assert (f"readout bench: {name} took {figs[f'points_{name}']:.0f} time points, over the bound of "
                f"{MOST_POINTS}, no settle_err_pct") in out, name
    assert "settle_err_pct" not in figs and "settle_err_others_pct" not in figs and "settle_worst_slot" not in figs


# 339 corners 20 ns apart from 300 ns and one more at 7065 ns take ngspice 45 to exactly the bound,
# and one at 7063 ns to one point over it
@pytest.mark.parametrize("last,points", [(7065.0, MOST_POINTS), (7063.0, MOST_POINTS + 1)])
def test_time_points_at_and_just_past_the_bound(deck, tmp_path, last, points):
    """A run of exactly MOST_POINTS time points is formed; one of a point more is withheld."""
    ripple = [0.0] + [300.0 + 20 * i for i in range(339)] + [last]
    figs, out = run_bench(deck, array_cell(case(), ripple=ripple), tmp_path)
    assert [figs[f"points_{name}"] for name in NAMES] == [points] * len(NAMES)
    assert ("settle_err_pct" in figs) == (points <= MOST_POINTS)
    assert len(re.findall(r"over the bound", out)) == (0 if points <= MOST_POINTS else len(NAMES))


# a node with no solution from 3 us on in workload 1u_left, where ngspice's step falls under its minimum
ABORT = ["Bstuck stuck VSS V = (v(w) > 2.5 && time > 3e-6) ? (v(stuck) > 0 ? -1 : 1) : 0", "Rstuck stuck VSS 1k"]


def test_run_stopped_early_fails(deck, tmp_path):
    """A transient that stops at 3 us in one workload: ngspice reports it, the bench says that
    workload stopped early and withholds settle_err_pct; the workloads before it print their figures."""
    figs, out = run_failing(deck, array_cell(case(), extra=ABORT), tmp_path)
    assert "tran simulation(s) aborted" in out
    assert f"readout bench: 1u_left stopped before {STOP_NS} ns, no settle_err_pct" in out
    assert len(re.findall(r"stopped before", out)) == 1
    assert "settle_err_pct" not in figs and "settle_err_others_pct" not in figs
    for name in NAMES[:3]:
        assert f"settle_err_{name}_10_pct" in figs, name


def test_run_stopped_early_prints_no_figure_past_the_stop(deck, tmp_path):
    figs, out = run_failing(deck, array_cell(case(), extra=ABORT), tmp_path)
    assert not [k for k in figs if re.fullmatch(r"(dev|step)_1u_left_(8|9|10)_mv", k)]
    assert floor_line(out, 9, "1u_left") is None


# a ripple with a corner every 250 ns from 300 ns to 7550 ns, after which ngspice 45 ends each
# transient a rounding short of the stop
SHORT = [0.0] + [300.0 + 250 * i for i in range(30)]


def test_run_ends_a_rounding_short_of_the_stop(deck, tmp_path):
    """On SHORT each transient runs to the stop and ends less than 1e-18 s before it, without an
    abort."""
    marked = deck.replace("let nt = length(time)\n", "let nt = length(time)\n"
                          f"let short_as = 1e18*({STOP_NS}e-9 - time[nt - 1])\necho \"short_as = $&short_as\"\n")
    assert marked.count("short_as = $&short_as") == len(NAMES)
    try:
        out = spice.run(standin_deck(marked, array_cell(case(), ripple=SHORT), tmp_path), tmp_path)
    except spice.SpiceError:
        out = (tmp_path / "ngspice.out").read_text()
    short = [float(x) for x in re.findall(r"^short_as = (\S+)$", out, re.M)]
    assert len(short) == len(NAMES) and all(0 < x < 1 for x in short)
    assert "aborted" not in out


def test_run_that_reaches_the_stop_is_formed(deck, tmp_path):
    figs, out = run_bench(deck, array_cell(case(), ripple=SHORT), tmp_path)
    assert "stopped before" not in out
    assert "settle_err_pct" in figs


# what the figure passes

def test_ringing_through_the_end_value_at_one_us(runs):
    """A slot that rings by 2 mV on a 10 mV step and passes its end value at select + 1 us prints
    the exponential's 0.2 % alone, as settle_1us defines the figure; its 1 % time shows the ringing."""
    figs, _ = runs["ring"]
    assert figs["settle_err_1u_right_8_pct"] == pytest.approx(0.2, rel=ERR_REL)
    assert figs["t_settle_1u_right_8_ns"] > SLOT_NS - 2 * 20


@pytest.mark.xfail(strict=True, reason="a workload whose output moves under settle_floor_mv in every slot "
                                       "is left out however slowly it moves, and settle_err_pct comes "
                                       "from the other workloads")
def test_slow_workload_fails(deck, tmp_path):
    """100p_right moves 0.95 mV a slot, 45 % off its slot's end at select + 1 us."""
    slow = [(0.95, tau_for(45)), (-0.95, tau_for(45)), (0.95, tau_for(45)), (-0.95, tau_for(45))]
    waves = dict(case(), **{"100p_right": waveform(slow, lead=2.0)})
    assert all(abs(expected(waves["100p_right"], p)[1]) < FLOOR_MV for p in SLOTS)
    figs, _ = run_bench(deck, array_cell(waves), tmp_path)
    assert "settle_err_pct" not in figs or figs["settle_err_pct"] > limit()
