"""The edge bench's measures against a behavioural stand-in of col_array16, and its DC sweep on the
rendered array against separate operating points."""
import re

import pytest

from thalamsize import specification, spice
from thalamsize.equations import read_corners

from conftest import ROOT, SIZES, SPEC, array_standin_head, kit_header, standin_deck

N = 16
VDD = 3.3
VREF = 1.0
# the workloads in the bench's order: (name, step, bright side, link off)
LOADS = [("10p_right", 1e-11, "right", 0), ("10p_left", 1e-11, "left", 0),
         ("100p_right", 1e-10, "right", 0), ("100p_left", 1e-10, "left", 0),
         ("1u_right", 1e-6, "right", 0), ("1u_left", 1e-6, "left", 0),
         ("1u_off_right", 1e-6, "right", 1), ("1u_off_left", 1e-6, "left", 1)]
NAMES = [name for name, *_ in LOADS]
# the stand-in's XS8 - XS7 in each workload (mV)
XS_STEP_MV = {name: 10.0 * (w + 1) * (1 if side == "right" else -1) for w, (name, _, side, _) in enumerate(LOADS)}


# helpers

@pytest.fixture(scope="module")
def deck(rendered):
    """The rendered edge bench, after a check that the workloads are the ones the stand-in tells apart."""
    cond = specification.load(SPEC).conditions
    assert cond["edge_background"] == 1e-12 and sorted(cond["edge_steps"]) == [1e-11, 1e-10, 1e-6]
    assert cond["vref"] == VREF
    return (rendered / "benches" / "edge.sp").read_text()


def pwl(points):
    pairs = [f"{x:.9g}, {v:.12g}" for x, v in points]
    return "\n+ , ".join(", ".join(pairs[i:i + 8]) for i in range(0, len(pairs), 8))


def array_cell(table, light=0.0, xs=True):
    """col_array16 stand-in: V_OUT = VREF + table[workload][k] (V) with pixel k selected, plus `light`
    V a decade of pixel k's photocurrent over 1 pA. The workload is told from the photocurrents at
    the two ends (the step and the bright side) and from VGATE (the link off above VDD / 2); XS7 sits
    at 1 V and XS8 at XS_STEP_MV above it (none without `xs`)."""
    code = []
    for w, name in enumerate(NAMES):
        for k in range(N):
            code += [(16 * w + k - 0.25, table[name][k]), (16 * w + k + 0.25, table[name][k])]
    code = [(-1000.0, 9.0)] + code + [(1000.0, 9.0)]
    step = [(w - 0.25, XS_STEP_MV[name] / 1000) for w, name in enumerate(NAMES)]
    step = [(x + dx, v) for x, v in step for dx in (0, 0.5)]
    lines = array_standin_head("edge", N) + [
        "Blev lev VSS V = log10(abs(v(ipd0)) + abs(v(ipd15)))",
        "Bstep st VSS V = v(lev) > -8 ? 2 : (v(lev) > -10.5 ? 1 : 0)",
        "Bleft left VSS V = abs(v(ipd0)) > abs(v(ipd15)) ? 1 : 0",
        "Boff off VSS V = v(VGATE) > 0.5*v(VDD) ? 1 : 0",
        "Bw w VSS V = v(off) > 0.5 ? 6 + v(left) : 2*v(st) + v(left)",
        f"Bout OUT VSS V = v(VREF) + pwl(16*v(w) + v(k), {pwl(code)})",
        f"+ + {light:g}*log10(max(v(isel), 1e-20) / 1e-12)",
    ]
    if xs:
        lines += ["Bxs7 XS7 VSS V = 1", f"Bxs8 XS8 VSS V = 1 + pwl(v(w), {pwl(step)})"]
    lines.append(".ends col_array16")
    return "\n".join(lines) + "\n"


def run_bench(deck, cell, folder):
    """(figures, output) of the rendered edge bench on the stand-in text `cell`."""
    out = spice.run(standin_deck(deck, cell, folder, VDD), folder)
    return spice.values(out), out


# the bench's workloads

def workload_blocks(deck):
    """(photocurrent of each pixel, VGATE text, sweep card) of each workload, in the deck's order."""
    body = deck.split("\n.control\n", 1)[1]
    blocks = re.findall(r"((?:^alter iph\d+ dc = \S+\n)+)^alter vgate dc = (\S+)\n(?:^\*.*\n)*^(dc .*)$", body, re.M)
    out = []
    for alters, vgate, sweep in blocks:
        iph = dict(re.findall(r"^alter iph(\d+) dc = (\S+)$", alters, re.M))
        assert sorted(map(int, iph)) == list(range(N))
        out.append(([float(iph[str(k)]) for k in range(N)], vgate, sweep))
    return out


def test_workloads_and_operating_points(deck):
    """Eight workloads in the bench's order, each a sweep of 16 operating points that selects pixel k
    at point k: bright pixels 8-15 to the right and 0-7 to the left, VGATE at VDD with the link off."""
    blocks = workload_blocks(deck)
    assert len(blocks) == len(LOADS) == 8
    assert deck.count("\ndc ") == 8 and "\nop\n" in deck
    for (iph, vgate, sweep), (name, step, side, off) in zip(blocks, LOADS):
        bright = [k for k in range(N) if (k >= N // 2) == (side == "right")]
        assert iph == [step if k in bright else 1e-12 for k in range(N)], name
        assert vgate == ("$&vsup" if off else "0"), name
        assert sweep == f"dc vidx 0 {N - 1} 1", name
    for k in range(N):
        assert f"\nBsel{k} sel{k} 0 v = abs(v(idx) - {k}) < 0.5 ? v(vdd) : 0\n" in deck
        assert f"\nBselb{k} selb{k} 0 v = abs(v(idx) - {k}) < 0.5 ? 0 : v(vdd)\n" in deck
    assert re.search(r"^Vidx idx 0 0$", deck, re.M)


def test_one_operating_point_a_pixel_each_printed_in_its_place(deck, tmp_path):
    """128 outputs, pixel k's under dev_NAME_k_mv in both directions: each pixel's own deviation, and
    0.01 V a decade of its photocurrent over the background so that a pixel lit wrongly shows."""
    table = {name: [0.001 * (w + 1) + 0.0001 * k for k in range(N)] for w, name in enumerate(NAMES)}
    figs, out = run_bench(deck, array_cell(table, light=0.01), tmp_path)
    printed = sorted(k for k in figs if k.startswith("dev_"))
    assert printed == sorted(f"dev_{name}_{k}_mv" for name in NAMES for k in range(N))
    decades = {1e-11: 1, 1e-10: 2, 1e-6: 6}
    for name, step, side, off in LOADS:
        for k in range(N):
            lit = (k >= N // 2) == (side == "right")
            want = 1000 * (table[name][k] + (0.01 * decades[step] if lit else 0))
            assert figs[f"dev_{name}_{k}_mv"] == pytest.approx(want, abs=1e-6), (name, k)
        assert figs[f"xs_step_{name}_mv"] == pytest.approx(XS_STEP_MV[name], abs=1e-6), name


# edge ratio

def mv(*pairs, base=0.0):
    """16 deviations (V) from (pixel, mV) pairs, `base` mV elsewhere."""
    dev = [base / 1000] * N
    for k, value in pairs:
        dev[k] = value / 1000
    return dev


# deviations, and the edge peak (mV) and ratio by hand (None for none printed)
EDGE = {
    # pixel 7 the larger, the flat maximum at pixel 1
    "seven_larger": (mv((1, 2.0), (6, 0.5), (7, 10.0), (8, 6.0), (9, 0.5), (14, 1.5), base=1.0), 10.0, 5.0),
    # pixel 8 the larger, the flat maximum at pixel 14
    "eight_larger": (mv((1, 2.9), (7, 6.0), (8, 12.0), (14, 3.0), base=1.0), 12.0, 4.0),
    # the flat maximum at pixel 5, pixel 10 next
    "flat_at_five": (mv((5, 2.5), (7, 7.5), (8, 7.0), (10, 2.4), base=1.0), 7.5, 3.0),
    # the flat maximum at pixel 10, pixel 5 next
    "flat_at_ten": (mv((5, 2.4), (7, 15.0), (8, 7.0), (10, 2.5), base=1.0), 15.0, 6.0),
    # below VREF: the peak at pixel 8 and the flat maximum at pixel 3
    "below_vref": (mv((3, -2.5), (7, 4.0), (8, -10.0), base=2.0), 10.0, 4.0),
    # pixels 0, 6, 9 and 15 far off, neither peak nor flat
    "ends_apart": (mv((0, 50.0), (6, -40.0), (7, 9.0), (8, 8.0), (9, 30.0), (12, 3.0), (15, 60.0), base=1.0),
                   9.0, 3.0),
    # an edge barely above the flat set
    "link_off_like": (mv((7, 1.2), (8, 1.5), base=1.0), 1.5, 1.5),
    # a flat set at VREF
    "flat_zero": (mv((7, 5.0), (8, 4.0)), 5.0, None),
    # one flat pixel 1 uV off VREF
    "flat_one_uv": (mv((7, 5.0), (8, 4.0), (13, 0.001)), 5.0, 5000.0),
    # every pixel at VREF
    "all_zero": (mv(), 0.0, None),
}
# the case of each workload in each run
RUNS = {
    "orders": dict(zip(NAMES, ["seven_larger", "eight_larger", "flat_at_five", "flat_at_ten", "below_vref",
                               "ends_apart", "link_off_like", "eight_larger"])),
    "zeros": dict(zip(NAMES, ["flat_zero", "seven_larger", "flat_at_ten", "flat_zero", "flat_one_uv",
                              "eight_larger", "all_zero", "flat_one_uv"])),
}
# the worse direction of each step by hand, None for none printed
WORSE = {"orders": {"10p": 4.0, "100p": 3.0, "1u": 3.0}, "zeros": {"10p": None, "100p": None, "1u": 4.0}}


@pytest.fixture(scope="module")
def edge_runs(deck, tmp_path_factory):
    return {run: run_bench(deck, array_cell({name: EDGE[case][0] for name, case in cases.items()}),
                           tmp_path_factory.mktemp(f"edge_{run}"))
            for run, cases in RUNS.items()}


@pytest.mark.parametrize("run,name", [(run, name) for run in RUNS for name in NAMES])
def test_edge_peak_and_ratio(edge_runs, run, name):
    """The larger of pixels 7 and 8 over the largest of pixels 1-5 and 10-14, each off VREF in either
    sense; no ratio over a flat set at VREF."""
    figs, _ = edge_runs[run]
    _, peak, ratio = EDGE[RUNS[run][name]]
    assert figs[f"edge_peak_{name}_mv"] == pytest.approx(peak, rel=1e-5, abs=1e-9)
    if ratio is None:
        assert f"edge_ratio_{name}" not in figs
    else:
        assert figs[f"edge_ratio_{name}"] == pytest.approx(ratio, rel=1e-5)


@pytest.mark.parametrize("run", sorted(RUNS))
def test_edge_ratio_the_worse_direction(edge_runs, run):
    """edge_ratio_STEP is the lower direction, in either order, none when a direction has no ratio,
    and none for the link off."""
    figs, _ = edge_runs[run]
    for step, want in WORSE[run].items():
        if want is None:
            assert f"edge_ratio_{step}" not in figs, step
        else:
            assert figs[f"edge_ratio_{step}"] == pytest.approx(want, rel=1e-5), step
    assert "edge_ratio_1u_off" not in figs
    assert sorted(k for k in figs if re.fullmatch(r"edge_ratio_[^_]+", k)) == sorted(
        f"edge_ratio_{s}" for s, want in WORSE[run].items() if want is not None)


def test_edge_ratio_ends_leave_it_unchanged(deck, tmp_path):
    """The case ends_apart less its far-off pixels 0, 6, 9 and 15 gives the same ratio."""
    dev = list(EDGE["ends_apart"][0])
    for k in (0, 6, 9, 15):
        dev[k] = 0.001
    figs, _ = run_bench(deck, array_cell({name: dev for name in NAMES}), tmp_path)
    assert figs["edge_ratio_1u_left"] == pytest.approx(EDGE["ends_apart"][2], rel=1e-5)


def test_edge_without_the_boundary_nets_fails(deck, tmp_path):
    """A stand-in without XS7 and XS8: the run raises on ngspice's error, no figure is taken."""
    table = {name: EDGE["seven_larger"][0] for name in NAMES}
    with pytest.raises(spice.SpiceError):
        run_bench(deck, array_cell(table, xs=False), tmp_path)
    assert re.search(r'^Error: .*v\(xdut\.xs8\)', (tmp_path / "ngspice.out").read_text(), re.M | re.I)


# the sweep on the rendered array

SWEEP_LOAD = "10p_right"
# the sweep's outputs against separate operating points (V), far under any flat deviation
SWEEP_AGREE = 1e-7


def sweep_and_points_deck(deck, cells, load):
    """The bench's circuit at tt with one workload of its own, its DC sweep and then each pixel's
    operating point alone, which starts from the devices' initial junction voltages."""
    title, body = deck.split("\n", 1)
    circuit = body.split("\n.control\n", 1)[0]
    iph, vgate, sweep = workload_blocks(deck)[NAMES.index(load)]
    assert vgate == "0", "a workload with the link off reads VDD from the bench's own control section"
    alters = "".join(f"alter iph{k} dc = {i:g}\n" for k, i in enumerate(iph))
    points = "".join(f"alter vidx dc = {k}\nop\nlet alone[{k}] = v(out)\ndestroy\n" for k in range(N))
    return (f"{title}\n{kit_header(read_corners(SPEC)['tt'])}.include {cells}\n{circuit}\n.control\n"
            f"set num_threads=1\nlet swept = vector({N})\nlet alone = vector({N})\n{alters}alter vgate dc = 0\n"
            f"{sweep}\nlet swept = v(out)\ndestroy\n{points}"
            f"let diff_nv = 1e9*vecmax(abs(swept - alone))\necho \"sweep_op_diff_nv = $&diff_nv\"\n"
            f"let dev = 1000*abs(swept - {VREF})\nlet peak = dev[{N // 2 - 1}]\necho \"peak_dev_mv = $&peak\"\n"
            f".endc\n.end\n")


def test_sweep_agrees_with_separate_operating_points(rendered, deck, tmp_path):
    """Each point of the DC sweep continues from the one before; separate operating points on the
    rendered array at tt give the same outputs within SWEEP_AGREE."""
    cells = tmp_path / "cells.spice"
    cells.write_text("\n".join((rendered / "cells" / f"{c}.spice").read_text()
                               for c in ("col_tile", "col_bias", "col_iv", "col_array16")))
    body = sweep_and_points_deck(deck, cells, SWEEP_LOAD)
    figs = spice.values(spice.run(body, tmp_path / "run"))
    assert "sweep_op_diff_nv" in figs and "peak_dev_mv" in figs, "the deck printed no difference"
    # an edge in the array, not a dead output
    assert figs["peak_dev_mv"] > 1.0
    assert figs["sweep_op_diff_nv"] < SWEEP_AGREE * 1e9
