# Start-up bench: its counting, its timing, and the ring started from every fixed point

import concurrent.futures
import math
import sys

import numpy
import pytest

from abbmatchcells import spice
from abbmatchcells.bench import fixed_points, ring, startup, vco, wires

# conditions of the fixed-point test in CI, with the cases that fail and are listed in signoff/pending
CONDITIONS = ["tt", "ff", "ss", "fs", "sf", "tt_0v9", "ff_0v9", "ss_0v9", "fs_0v9", "sf_0v9"]
MIDDLE_BRANCH = "the output switches on each stage's unstable middle branch, which no sweep of IN can reach"
NO_VALIDATED = {"tt", "ff", "sf"} | {name for name in CONDITIONS if name.endswith("_0v9")}
UNSOLVED = set()
# Count 3 period bounds after each start, not the bench's 4. A bound is 1.5 model periods,
# and the window holds the 3 whole periods that leaves() asks for while the period stays
# under 3/4 of a bound. It was 0.62 to 0.67 of a bound in every start of these studies at
# commits 31a36aa and f03943e.
COUNTED = 3
# threads for each condition's runs, twice the most candidates a condition has had
RUNS = 16


# deck and counts

def test_committed_counts():
    assert startup.counts() == {"settle": 1, "counted": 4}


@pytest.mark.parametrize("text, message", [
    (".param settle=1\n", "no 'counted='"),
    (".param settle=1 counted=1\n", "counted"),
    (".param settle=half counted=4\n", "settle"),
])
def test_counts_refuse_a_garbled_bench(tmp_path, text, message):
    path = tmp_path / "startup.sp"
    path.write_text("title\n" + text)
    with pytest.raises((startup.StartupError, vco.BenchError), match=message):
        startup.counts(path)


def test_deck_holds_the_case(tmp_path):
    text = startup.deck(tmp_path / "header.spice", vco.SCHEMATIC, {"vstart": 0.0, "tramp": 1.5e-3,
                                                                   "tstop": 1.2, "tmax": 3e-4})
    assert text.startswith("VCO start-up with no kick")
    assert ".param vstart=0 tramp=0.0015 tstop=1.2 tmax=0.0003" in text
    assert "RTOP vdd vcon 10meg" in text and "\n.ic " not in text


POINT = {"outputs": [1.49, 1.48, 1.47], "n1": [0.447, 0.446, 0.445], "n2": [1.41, 1.40, 1.39]}


def test_fixed_conditions_hold_every_node():
    text = startup.fixed_conditions(POINT, flat=False, kick=0.4e-3)
    print(text)
    assert ".ic v(xdut.ring1)=1.49 v(xdut.xstage1.n1)=0.4474 v(xdut.xstage1.n2)=1.41" in text
    assert ".ic v(xdut.ring2)=1.48 v(xdut.xstage2.n1)=0.446 v(xdut.xstage2.n2)=1.4" in text
    assert "v(xdut.xstage3_n1)=0.445" in startup.fixed_conditions(POINT, flat=True)


def test_fixed_conditions_hold_every_piece():
    pieces = wires.pieces(vco.SCHEMATIC.read_text())
    pieces["ring2"] = pieces["xstage2.out__7"] = ("ring2", "xstage2.out__7")
    pieces["xstage3.n1"] = tuple(f"xstage3.n1__{k}" for k in range(9)) + ("xstage3.n1",)
    text = startup.fixed_conditions(POINT, flat=False, pieces=pieces)
    print(text)
    assert "v(xdut.ring2)=1.48 v(xdut.xstage2.out__7)=1.48 v(xdut.xstage2.n1)=0.446" in text
    for k in range(9):
        assert f"v(xdut.xstage3.n1__{k})=0.445" in text
    assert all(line.count("=") <= startup.IC_WORDS for line in text.splitlines())


def test_fixed_conditions_refuse_a_node_the_netlist_lacks():
    pieces = wires.pieces(vco.SCHEMATIC.read_text())
    del pieces["xstage2.n2"]
    with pytest.raises(startup.StartupError, match="no node xstage2.n2"):
        startup.fixed_conditions(POINT, flat=False, pieces=pieces)


# counting whole periods

def square(periods, start=0.1, vdd=1.8, samples=200):
    """OUT falling at start and after each period, sampled evenly."""
    edges = numpy.cumsum([start] + list(periods))
    times = numpy.linspace(0, edges[-1] + 0.05, samples * (len(periods) + 1))
    values = numpy.full(len(times), vdd)
    for edge in edges:
        values[(times >= edge) & (times < edge + 0.02)] = 0.0
    return times, values, list(edges)


def test_falling_edges_by_interpolation():
    # a ramp from 1.8 V at 1.0 s to 0 V at 1.1 s passes 0.9 V at 1.05 s
    times = [0.0, 1.0, 1.1, 2.0]
    values = [1.8, 1.8, 0.0, 0.0]
    assert startup.falling_edges(times, values, 0.9, 0, 2) == pytest.approx([1.05])
    assert startup.falling_edges(times, values, 0.9, 1.06, 2) == []


def test_whole_periods_in_the_window():
    times, values, edges = square([0.15] * 5)
    found = startup.falling_edges(times, values, 0.9, 0.2, 2.0)
    count, periods = startup.whole_periods(found, 3e-4, "case")
    assert count == 4
    assert periods == pytest.approx([0.15] * 4, rel=0.01)


@pytest.mark.parametrize("last, passes", [(1.0049, True), (1.0051, False), (0.9951, True), (0.9949, False)])
def test_last_two_periods_must_agree(last, passes):
    edges = [0.0, 0.15, 0.30, 0.30 + 0.15 * last]
    if passes:
        assert startup.whole_periods(edges, 3e-4, "case")[0] == 3
    else:
        with pytest.raises(startup.StartupError, match="last two periods"):
            startup.whole_periods(edges, 3e-4, "case")


@pytest.mark.parametrize("tmax, passes", [(0.44e-3, True), (0.46e-3, False)])
def test_tmax_against_the_shortest_period(tmax, passes):
    # the shortest of 0.15 and 0.1501 s allows tmax up to 0.45 ms; it comes first or last
    for edges in ([0.0, 0.15, 0.3001, 0.4502], [0.0, 0.1501, 0.3001, 0.4502]):
        if passes:
            startup.whole_periods(edges, tmax, "case")
        else:
            with pytest.raises(startup.StartupError, match="tmax"):
                startup.whole_periods(edges, tmax, "case")


def test_a_ring_that_rests_counts_nothing():
    assert startup.whole_periods([], 3e-4, "case") == (0, [])
    assert startup.whole_periods([0.3], 3e-4, "case") == (0, [])


@pytest.mark.parametrize("text, message", [
    ("", "too few"),
    ("0 1.8\n", "too few"),
    ("0 1.8\n1e-3 oops\n", "garbled"),
    ("0 1.8\n1e-3 1.8 0.1\n", "garbled"),
    ("0 1.8\n0 1.8\n", "does not rise"),
])
def test_read_output_refuses(tmp_path, text, message):
    path = tmp_path / "out"
    path.write_text(text)
    with pytest.raises(startup.StartupError, match=message):
        startup.read_output(path)


def test_read_output_refuses_a_missing_file(tmp_path):
    with pytest.raises(startup.StartupError, match="no waveform"):
        startup.read_output(tmp_path / "out")


# growth time constant and thermal noise

def test_growth_worked_by_hand():
    # at tt, N1 at 0.447 V and VCON at 0.9 V, the hand model gives N1 41.75 fF and the sink
    # 1.088 pA; tau = C n kT/q / I = 41.75e-15 * 1.5 * 0.025865 / 1.088e-12 = 1.489 ms, and
    # sqrt(kT/C) = sqrt(1.380649e-23 * 300.15 / 41.75e-15) = 0.3150 mV
    stage = vco._stage("tt")
    assert stage.capacitance(0.447, 0.9) == pytest.approx(41.75e-15, rel=2e-3, abs=0)
    assert stage.sink(0.447) == pytest.approx(1.088e-12, rel=2e-3, abs=0)
    tau, noise = startup.growth("tt", 27, 1.8, 0.447, 0.9)
    print(f"tau {tau * 1e3:.4f} ms, noise {noise * 1e3:.4f} mV")
    assert tau == pytest.approx(1.489e-3, rel=5e-3)
    assert noise == pytest.approx(0.3150e-3, rel=5e-3)


def test_growth_away_from_the_model_scales_with_the_period():
    tau, _ = startup.growth("tt", 27, 1.35, 0.447, 0.675)
    estimate = vco.model_period("tt", 27, 1.35, 0.5)[0]
    reference = vco._stage("tt").delays(0.5)["period"]
    assert startup.reference("tt", 27, 1.35) == "tt"
    assert startup.reference("ss", 27, 1.0) == "ss_0v9"
    assert tau == pytest.approx(startup.growth("tt", 27, 1.8, 0.447, 0.675)[0] * estimate / reference)


def test_cases_open_their_windows_after_the_lead():
    point = {"valid": True, "outputs": [1.49] * 3, "n1": [0.447] * 3, "n2": [1.41] * 3}
    refused = dict(point, valid=False)
    found = startup.cases("tt", 27, 1.8, [point, refused], flat=False, kick=True)
    names = [case[0] for case in found]
    assert names == ["ramp", "fixed point 1"]
    bound = vco.timing("tt", 27, 1.8, [0.5])[0]["bound"]
    ramp, fixed = found[0], found[1]
    assert ramp[3][1] - ramp[3][0] == pytest.approx(4 * bound)
    tau, noise = startup.growth("tt", 27, 1.8, 0.447, 0.9)
    assert fixed[3][0] == pytest.approx(10 * tau + bound)
    assert f"v(xdut.xstage1.n1)={0.447 + noise:.12g}" in fixed[2]
    with_refused = startup.cases("tt", 27, 1.8, [point, refused], flat=False, ramp=False, rejected=True)
    assert [case[0] for case in with_refused] == ["fixed point 1", "rejected point 2"]


def test_cases_take_a_shorter_window():
    point = {"valid": True, "outputs": [1.49] * 3, "n1": [0.447] * 3, "n2": [1.41] * 3}
    bound = vco.timing("tt", 27, 1.8, [0.5])[0]["bound"]
    bench = startup.cases("tt", 27, 1.8, [point], flat=False)
    for counted in (2, 3, 4):
        found = startup.cases("tt", 27, 1.8, [point], flat=False, counted=counted)
        for case, full in zip(found, bench):
            opens, stop = case[3]
            print(f"counted {counted}, {case[0]}: window {opens:.4f} to {stop:.4f} s")
            assert opens == full[3][0]
            assert stop - opens == pytest.approx(counted * bound)
            assert case[1]["tstop"] == stop


@pytest.mark.parametrize("counted", [1, 5, 3.0, "3", True, None])
def test_window_count_refuses(counted):
    # only 2 to the bench's 4 pass, and cases() keeps None for the bench's own count
    with pytest.raises(startup.StartupError, match="counted must be a whole number from 2 to the bench's 4"):
        startup.window_count(counted, 4)


def test_timing_below_the_model_holds_tmax_to_the_shortest_period():
    low = startup.timing("tt", 27, 0.5)
    shortest = min(vco.model_period("tt", 27, v, 0.5)[0] for v in (0.9, 1.8))
    assert low["tmax"] <= vco.TSHARE * shortest / vco.FAST_RING / vco.ESTIMATE_TMAX / startup.BELOW_MODEL + 1e-12


@pytest.mark.parametrize("vdd, cut", [(0.89, True), (0.9, False), (1.2, False)])
def test_timing_cuts_tmax_below_the_lowest_modelled_supply(vdd, cut):
    # ff at 0.4 V ran 115.6 ms, 2.47 times faster than its extrapolated period, in make fixed-points
    found = startup.timing("ff", 27, vdd)
    own = vco.timing("ff", 27, vdd, [0.5])[0]["tmax"]
    shortest = min(vco.model_period("ff", 27, v, 0.5)[0] for v in (0.9, 1.8))
    held = own if found["exact"] else min(own, vco.TSHARE * shortest / vco.FAST_RING / vco.ESTIMATE_TMAX)
    print(f"ff {vdd} V: tmax {found['tmax'] * 1e6:.1f} us against {held * 1e6:.1f} us")
    assert found["tmax"] == pytest.approx(held / startup.BELOW_MODEL if cut else held)
    assert (found["tmax"] < 0.003 * 115.6e-3) == (vdd < 0.9)


def test_supply_steps():
    assert startup.supply_steps(0.35)[:3] == [0.35, 0.4, 0.5]
    assert startup.supply_steps(0.4)[-3:] == [1.8, 1.9, 1.98]


def test_table_goes_between_the_markers(tmp_path):
    path = tmp_path / "doc.md"
    path.write_text(f"before\n{startup.MARK}\nold\n{startup.MARK}\nafter\n")
    startup.write_table(path, "| new |")
    assert path.read_text() == f"before\n{startup.MARK}\n| new |\n{startup.MARK}\nafter\n"
    path.write_text("no markers\n")
    with pytest.raises(startup.StartupError, match="marker"):
        startup.write_table(path, "| new |")


def test_command_needs_signoff(capsys):
    assert startup.main([], environ={}) == 1
    assert "not run by signoff" in capsys.readouterr().err


# the ring started from every candidate of the search, at 1.8 V and 0.9 V at the five corners

def study_all(folder):
    print(f"startup: studying {len(CONDITIONS)} conditions side by side, {RUNS} runs at once in each, "
          f"{spice.cores()} ngspice processes at most", file=sys.stderr, flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(CONDITIONS)) as pool:
        futures = {name: pool.submit(startup.study, *vco.MODELLED[name], folder / name, workers=RUNS,
                                     counted=COUNTED)
                   for name in CONDITIONS}
        return {name: future.result() for name, future in futures.items()}


BACKGROUND = {"studies": study_all}


@pytest.fixture(scope="module")
def studies(background, request):
    return background.result(request)


def listed(cases, reason):
    return [pytest.param(name, marks=pytest.mark.xfail(strict=False, reason=reason)) if name in cases else name
            for name in CONDITIONS]


@pytest.mark.parametrize("name", listed(UNSOLVED, "a validation sweep across a fold has points with no solution"))
def test_search_runs_clean(studies, name):
    assert not isinstance(studies[name]["points"], Exception), studies[name]["points"]


@pytest.mark.parametrize("name", listed(NO_VALIDATED, MIDDLE_BRANCH))
def test_search_validates_a_fixed_point(studies, name):
    points = studies[name]["points"]
    assert not isinstance(points, Exception), points
    for point in points:
        print("\n".join(point["checks"]))
    assert any(point["valid"] for point in points)


@pytest.mark.parametrize("name", listed(UNSOLVED, "no start without a clean search"))
def test_ring_leaves_every_point(studies, name):
    result = studies[name]
    for case, found in result["results"].items():
        shown = found if isinstance(found, Exception) else f"{found[0]} whole periods"
        print(f"{name} {case}: {shown}")
    assert result["results"], "nothing was started"
    assert startup.leaves(result)


@pytest.mark.parametrize("name", [pytest.param("tt", marks=pytest.mark.xfail(strict=False, reason=MIDDLE_BRANCH)),
                                  "ss"])
def test_fixed_point_against_a_stage_in_a_loop_of_one(studies, tmp_path, name):
    # a second simulation: with three alike stages, the ring's fixed point is the operating
    # point of one stage whose output is tied to its input
    from abbmatchcells.bench import ring
    from abbmatchcells.blocks import delay_stage

    rest = ring.rest_point(spice.run(ring.rest_deck(delay_stage.load(), name), tmp_path / "rest"), name)
    points = [point for point in studies[name]["points"] if point["valid"]]
    print(f"loop of one {rest['out']:.6f} V, search {[point['inputs'] for point in points]}")
    assert len(points) == 1
    assert points[0]["inputs"] == pytest.approx([rest["out"]] * 3, abs=fixed_points.RESOLUTION)


def test_fixed_point_start_holds_every_piece_of_the_standin(tmp_path):
    # a short transient of the extracted stand-in from .ic lines on every piece, read back at t = 0
    from abbmatchcells.bench import standin

    try:
        text = standin.read_netlist(standin.STANDIN)
    except standin.StandinError as error:
        pytest.fail(str(error))
    pieces = wires.pieces(text)
    point = {"outputs": [1.8, 0.0, 1.8], "n1": [1.6, 0.2, 1.5], "n2": [0.1, 1.7, 0.3]}
    conditions = startup.fixed_conditions(point, flat=False, pieces=pieces)
    probes = list(pieces["xstage1.n1"]) + list(pieces["ring2"]) + list(pieces["xstage3.n2"])
    expected = [1.6] * len(pieces["xstage1.n1"]) + [0.0] * len(pieces["ring2"]) + [0.3] * len(pieces["xstage3.n2"])
    header = tmp_path / "header.spice"
    header.write_text(spice.header("tt", 27, 1.8))
    deck = "\n".join([
        "stand-in held at a point", f".include {header}", f".include {standin.STANDIN}",
        "VDD vdd 0 1.8", "RTOP vdd vcon 10meg", "RBOTTOM vcon 0 10meg", "VSW swsupply 0 1.8",
        "RSW swsupply sw 30meg", "XDUT vdd 0 vcon out sw 0 vco", conditions, ".control", "tran 1n 10n",
        "set wr_singlescale", "wrdata pieces " + " ".join(f"v(xdut.{name})" for name in probes), ".endc", ".end"])
    print(f"{len(probes)} pieces of stage 1's N1, RING2 and stage 3's N2 held", flush=True)
    spice.run(deck, tmp_path, "held")
    ring.refuse_fallback((tmp_path / "held.out").read_text(), "held")
    first = spice.read_rows(tmp_path / "pieces", 1 + len(probes))[0][1:]
    for name, value, wanted in zip(probes, first, expected):
        print(f"{name}: {value:.6f} V")
    # with .ic on the named node alone, the other pieces sat 0.4 nV to 70 nV off at tt
    assert first == pytest.approx(expected, abs=1e-11)
    assert len(pieces["xstage1.n1"]) > 1 and len(pieces["ring2"]) > 1


@pytest.mark.parametrize("text, found", [("ff:0.4", ("ff", 0.4)), ("sf:1.98", ("sf", 1.98))])
def test_step(text, found):
    assert startup.step(text) == found


@pytest.mark.parametrize("text", ["nokit:0.4", "ff:", "ff:0", "ff:1.99", "ff0.4", "ff:high"])
def test_step_refuses(text):
    with pytest.raises(startup.argparse.ArgumentTypeError, match="a step is a corner"):
        startup.step(text)


def test_steps_at_refuse_a_document(capsys):
    with pytest.raises(SystemExit):
        startup.main(["--steps", "--at", "ff:0.4", "--doc", "doc/vco.md"])
    assert "--at goes with --steps and without --doc" in capsys.readouterr().err
