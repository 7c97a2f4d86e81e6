import threading
import tomllib

import pytest

from bench import crossings
from bench.crossings import Case, CrossingError, Row, Run

CORNERS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25
params = { vcc = 1.5 }

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.14
temp = 125
params = { vcc = 1.425 }

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.26
temp = -40
params = { vcc = 1.575 }
"""

LIBRARIES = {
    "cornerMOSlv.lib": ["mos_tt", "mos_ss", "mos_ff"],
    "cornerMOShv.lib": ["mos_tt", "mos_ss", "mos_ff"],
    "cornerRES.lib": ["res_typ", "res_bcs", "res_wcs"],
    "cornerCAP.lib": ["cap_typ", "cap_bcs", "cap_wcs"],
    "cornerHBT.lib": ["hbt_typ", "hbt_bcs", "hbt_wcs"],
    "cornerDIO.lib": ["dio_tt", "dio_ss", "dio_ff"],
}


def corners(text=CORNERS):
    return tomllib.loads(text)["corner"]


def models(folder, drop=None):
    for name, sections in LIBRARIES.items():
        lines = []
        for section in sections:
            if section != drop:
                lines += [f".LIB {section}   ", ".include somewhere.lib", f".ENDL {section}"]
        (folder / name).write_text("\n".join(lines) + "\n")
    return folder


def row(minimum=None, maximum=None, **changes):
    fields = dict(name="gain", source="specification", bench="vco", figure="f_max_ghz", minimum=minimum,
                  maximum=maximum, unit="GHz", corners=(), samples=0, at=False, stretch=False)
    return Row(**(fields | changes))


# RANGE ENDS

def test_ends_of_the_ranges():
    found = crossings.ends(corners())
    assert found["vdd"] == {"low": 1.14, "typical": 1.2, "high": 1.26}
    assert found["vcc"] == {"low": 1.425, "typical": 1.5, "high": 1.575}
    assert found["temp"] == {"cold": -40, "typical": 25, "hot": 125}


def test_ends_do_not_follow_corner_order():
    assert crossings.ends(corners()[::-1]) == crossings.ends(corners())


def test_ends_need_vcc_and_a_typical_corner():
    broken = corners()
    del broken[1]["params"]
    with pytest.raises(CrossingError):
        crossings.ends(broken)
    with pytest.raises(CrossingError):
        crossings.ends(corners()[1:])


# HEADERS

def test_header_of_fast_hot_low(tmp_path):
    case = Case("fast_hot_low", "ff", "bcs", "bcs", "bcs", "low", "hot")
    lines = crossings.header(case, crossings.ends(corners()), models(tmp_path)).splitlines()
    assert f".lib {tmp_path}/cornerMOSlv.lib mos_ff" in lines
    assert f".lib {tmp_path}/cornerMOShv.lib mos_ff" in lines
    assert f".lib {tmp_path}/cornerRES.lib res_bcs" in lines
    assert f".lib {tmp_path}/cornerDIO.lib dio_ff" in lines
    assert lines[-3:] == [".temp 125", ".param vdd=1.14", ".param vcc=1.425"]


def test_header_keeps_passives_apart_from_hbt(tmp_path):
    case = Case("fast_mos_slow_passives", "ff", "wcs", "wcs", "bcs", "high", "cold")
    text = crossings.header(case, crossings.ends(corners()), models(tmp_path))
    assert "cornerRES.lib res_wcs" in text and "cornerCAP.lib cap_wcs" in text
    assert "cornerHBT.lib hbt_bcs" in text
    assert ".temp -40\n.param vdd=1.26\n.param vcc=1.575\n" in text


def test_header_refuses_a_missing_section(tmp_path):
    case = Case("slow_cold", "ss", "wcs", "wcs", "wcs", "low", "cold")
    with pytest.raises(CrossingError):
        crossings.header(case, crossings.ends(corners()), models(tmp_path, drop="hbt_wcs"))
    with pytest.raises(CrossingError):
        crossings.header(Case("bad", "xx", "wcs", "wcs", "wcs", "low", "cold"), crossings.ends(corners()),
                         models(tmp_path))


def test_header_refuses_a_missing_library(tmp_path):
    models(tmp_path)
    (tmp_path / "cornerCAP.lib").unlink()
    with pytest.raises(CrossingError):
        crossings.header(crossings.CASES[0], crossings.ends(corners()), tmp_path)


def test_every_case_exists_in_the_kit():
    range_ends = crossings.ends(tomllib.loads(crossings.LIMITS.read_text())["corner"])
    for case in crossings.CASES + (crossings.TYPICAL,):
        crossings.header(case, range_ends)


# PRINTED FIGURES

def test_figures_from_bench_output():
    text = "band 0 vctrl 0.30 V: 2.1 GHz\nf_min_ghz = 2.1358\noverlap_min_pct = 39.7\nq = 1.0946e+01\n"
    assert crossings.printed_figures(text) == {"f_min_ghz": "2.1358", "overlap_min_pct": "39.7", "q": "1.0946e+01"}


@pytest.mark.parametrize("line", ["f_min_ghz = nan", "f_min_ghz = 2.1 GHz", "f_min_ghz =", "f_min_ghz = inf"])
def test_garbled_figure_fails(line):
    with pytest.raises(CrossingError):
        crossings.printed_figures(line + "\n")


def test_figure_printed_twice_differently_fails():
    with pytest.raises(CrossingError):
        crossings.printed_figures("margin_ps = 81.0\nmargin_ps = 79.0\n")


# JUDGING

def test_limits_both_sides():
    assert crossings.within(row(minimum=2.52), 2.53)
    assert not crossings.within(row(minimum=2.52), 2.51)
    assert crossings.within(row(maximum=2.40), 2.39)
    assert not crossings.within(row(maximum=2.40), 2.41)
    assert not crossings.within(row(minimum=45, maximum=55), 44.9)
    assert not crossings.within(row(minimum=45, maximum=55), 55.1)


def test_negative_limits_keep_their_sign():
    drift = row(minimum=-15, maximum=15)
    assert crossings.within(drift, -14.9)
    assert not crossings.within(drift, -15.1)


def test_verdict_names_every_failure():
    run = Run("slow_cold", "vco", exit_code=0, printed={"f_min_ghz": "2.45", "f_max_ghz": "2.60"})
    rows = [row(maximum=2.40, name="freq_low", figure="f_min_ghz"),
            row(minimum=2.52, name="freq_high", figure="f_max_ghz"),
            row(minimum=20, name="band_overlap", figure="overlap_min_pct")]
    failures = crossings.verdict(run, rows)
    assert len(failures) == 2
    assert failures[0].startswith("freq_low")
    assert "not printed" in failures[1]


def test_nonzero_exit_fails_with_good_figures():
    run = Run("slow_cold", "divider", exit_code=1, printed={"margin_ps": "120"}, message="runt on DIV")
    failures = crossings.verdict(run, [row(minimum=80, bench="divider", figure="margin_ps")])
    assert failures == ["exit 1: runt on DIV"]


def test_garbled_output_fails_a_clean_exit():
    run = Run("slow_cold", "outbuf", exit_code=0, garbled="duty_pct is printed as 'nan', not a number")
    assert crossings.verdict(run, []) == ["duty_pct is printed as 'nan', not a number"]


def test_run_that_never_started_fails():
    assert crossings.verdict(Run("tt", "coil", message="no cell"), []) == ["not started: no cell"]


def test_failure_message_takes_the_first_errors():
    text = ("band 0 vctrl 0.30 V: 2.1 GHz\nTraceback (most recent call last):\n"
            '  File "/work/bench/divider.py", line 739, in <module>\n'
            '    raise SimulationError(f"{path}: ngspice failed")\n'
            f"bench.spice.SimulationError: {crossings.ROOT}/build/x.sp: ngspice failed (exit 1)\n"
            "Error: Transient op failed, timestep too small\nError: incomplete or empty netlist\n")
    assert crossings.failure_message(text) == ("bench.spice.SimulationError: build/x.sp: ngspice failed (exit 1); "
                                               "Error: Transient op failed, timestep too small")


def test_failure_message_falls_back_to_the_last_line():
    assert crossings.failure_message("# OUT 0.30 V\ndivider: runt on DIV\n") == "divider: runt on DIV"
    assert crossings.failure_message("") == ""


def test_rows_from_both_files():
    limits = {"spec": [{"name": "freq_low", "figure": "vco.f_min_ghz", "max": 2.4}]}
    project = {"spec": [{"name": "vco_drift", "figure": "vco.drift_ppm_per_k", "min": -15, "max": 15}]}
    found = crossings.rows(limits, project)
    assert [(item.name, item.source, item.bench, item.figure) for item in found] == [
        ("freq_low", "specification", "vco", "f_min_ghz"), ("vco_drift", "project", "vco", "drift_ppm_per_k")]
    with pytest.raises(CrossingError):
        crossings.rows({"spec": [{"name": "bare", "figure": "vco.f_min_ghz"}]}, {})
    with pytest.raises(CrossingError):
        crossings.rows({"spec": [{"name": "nameless", "figure": "f_min_ghz", "max": 1}]}, {})


def test_rows_that_do_not_judge_a_crossing():
    assert crossings.excluded(row(corners=("tt",)), "slow_cold")
    assert crossings.excluded(row(corners=("tt",)), "tt") is None
    assert crossings.excluded(row(samples=20), "slow_cold")
    assert crossings.excluded(row(at=True), "slow_cold")
    assert crossings.excluded(row(), "fast_hot_low") is None


def test_locked_limits_read_from_file():
    limits = tomllib.loads(crossings.LIMITS.read_text())
    found = {item.name: item for item in crossings.rows(limits, {})}
    assert found["freq_low"].maximum == limits["spec"][0]["max"]
    assert found["retime_margin"].bench == "divider"


# SCHEDULING

def test_schedule_never_exceeds_its_slots():
    running, peak = [0], [0]
    lock = threading.Lock()

    def work(job):
        with lock:
            running[0] += job[1]
            peak[0] = max(peak[0], running[0])
        threading.Event().wait(0.02)
        with lock:
            running[0] -= job[1]
        return job

    jobs = [((name, weight), weight) for name, weight in [("a", 2), ("b", 2), ("c", 1), ("d", 1), ("e", 2)]]
    done = crossings.schedule(jobs, work, slots=3)
    assert sorted(done) == sorted(job for job, _ in jobs)
    assert peak[0] <= 3


def test_schedule_refuses_a_bench_wider_than_its_slots():
    with pytest.raises(CrossingError):
        crossings.schedule([("wide", 4)], lambda job: job, slots=3)


# DECKS AND DOCUMENT

def test_deck_gets_header_and_cells_after_its_title():
    lines = crossings.deck_run("* coil quality factor\nXcoil p n 0 0 coil\n.end\n").splitlines()
    assert lines[:3] == ["* coil quality factor", ".include header.spice", ".include cells.spice"]
    assert crossings.instantiated("Xcoil p n 0 0 coil\nIdrive n p dc 0\n", ["coil", "vco"]) == ("coil",)


def test_deck_with_its_own_models_fails():
    with pytest.raises(CrossingError):
        crossings.deck_run("* title\n.lib models.lib mos_tt\n.end\n")


def test_results_section_replaced_and_neighbours_kept():
    document = "# Crossings\n\nDesign.\n\n## Results\n\nold table\n\n## Failures\n\nnotes\n"
    updated = crossings.replace_results(document, "new table\n")
    assert "old table" not in updated
    assert updated.startswith("# Crossings\n\nDesign.\n\n## Results\n\nnew table\n")
    assert updated.endswith("## Failures\n\nnotes\n")
    with pytest.raises(CrossingError):
        crossings.replace_results("# Crossings\n\n## Runs\n", "new table\n")


def test_report_marks_planned_runs_not_made():
    slow = crossings.CASES[0]
    planned = [(slow, "vco"), (slow, "outbuf"), (crossings.TYPICAL, "coil")]
    made = {("slow_cold", "outbuf"): Run("slow_cold", "outbuf", exit_code=0, wall_s=6.0,
                                         printed={"swing_pct": "88.0", "duty_pct": "50.1"})}
    made[("slow_cold", "outbuf")].failures = ["out_swing: 88.0 against at least 90 %"]
    rows = [row(minimum=90, name="out_swing", bench="outbuf", figure="swing_pct", unit="%"),
            row(maximum=2.4, name="freq_low", figure="f_min_ghz")]
    text = crossings.report(made, rows, planned, "stamp")
    assert "| outbuf | failed, exit 0, 6 s |  |" in text
    assert "| vco | not run |  |" in text
    assert "| out_swing, outbuf.swing_pct | at least 90 % | 88.0, missed |  |" in text
    assert "| freq_low, vco.f_min_ghz | at most 2.4 GHz | not run |  |" in text
    assert "- outbuf at slow_cold: out_swing" in text
