import pathlib

import pytest

from flow import figures

CASES = pathlib.Path(__file__).resolve().parent / "cases/flow"


def text(name):
    return (CASES / name).read_text()


def arguments(slow="slow.rpt", fast="fast.rpt", route="route.json", power="power.rpt"):
    return ["--corner", str(CASES / slow), "--corner", str(CASES / fast),
            "--route", str(CASES / route), "--power", str(CASES / power)]


# KNOWN ANSWER
def test_known_answer():
    result = figures.figures({"slow": text("slow.rpt"), "fast": text("fast.rpt")},
                             text("route.json"), text("power.rpt"))
    assert result["setup_slack_ns"] == pytest.approx(0.5123)
    assert result["hold_slack_ns"] == pytest.approx(0.0420)
    assert result["violations"] == 3 + 2 + 0 + 1
    assert result["power_mw"] == pytest.approx(1.2345)


def test_worst_in_both_orders():
    forward = figures.figures({"slow": text("slow.rpt"), "fast": text("fast.rpt")},
                              text("route.json"), text("power.rpt"))
    backward = figures.figures({"fast": text("fast.rpt"), "slow": text("slow.rpt")},
                               text("route.json"), text("power.rpt"))
    assert forward == backward


def test_negative_slack_keeps_its_sign():
    result = figures.corner_figures(text("negative.rpt"))
    assert result["setup"] == pytest.approx(-0.25)
    assert result["hold"] == pytest.approx(-0.03)


def test_printed_figures(capsys):
    assert figures.main(arguments()) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["setup_slack_ns = 0.5123", "hold_slack_ns = 0.0420",
                     "violations = 6", "power_mw = 1.2345"]


# BROKEN REPORTS
@pytest.mark.parametrize("name", ["no_hold.rpt", "cut.rpt"])
def test_garbled_corner_fails(name, capsys):
    assert figures.main(arguments(fast=name)) != 0
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("name", ["route_no_count.json", "route_cut.json"])
def test_garbled_route_fails(name, capsys):
    assert figures.main(arguments(route=name)) != 0
    assert capsys.readouterr().out == ""


def test_garbled_power_fails(capsys):
    assert figures.main(arguments(power="power_cut.rpt")) != 0
    assert capsys.readouterr().out == ""


def test_missing_and_empty_reports_fail(tmp_path, capsys):
    empty = tmp_path / "typ.rpt"
    empty.write_text("")
    assert figures.main(arguments(power=str(empty))) != 0
    assert figures.main(arguments(slow=str(tmp_path / "slow.rpt"))) != 0
    assert capsys.readouterr().out == ""
