import json

import pytest

from scriptrun import CASES, figures, refused, run_script

FILES = {
    "corners": ("reports", "6_corners.rpt", "flow_corners.rpt"),
    "drc": ("reports", "5_route_drc.rpt", "flow_route_drc.rpt"),
    "gds": ("reports", "6_magic_drc.rpt", "flow_magic_drc.rpt"),
    "route": ("logs", "5_2_route.json", "flow_route.json"),
    "leakage": ("reports", "6_leakage.rpt", "flow_leakage.rpt"),
}


def lay_out(tmp_path, **texts):
    """The flow's folders holding the typed cases, with some files replaced (None leaves one out)."""
    for key, (folder, name, case) in FILES.items():
        (tmp_path / folder).mkdir(exist_ok=True)
        text = texts.get(key, (CASES / case).read_text())
        if text is not None:
            (tmp_path / folder / name).write_text(text)
    return tmp_path


def run(folder, *extra):
    return run_script("flow_figures.py", "--reports", folder / "reports", "--logs", folder / "logs",
                      "--leakage-supply", "1.95", *extra)


def path(group, kind, corner, slack):
    check = {"max": "setup time", "min": "hold time"}[kind]
    status = "MET" if slack >= 0 else "VIOLATED"
    return (f"Startpoint: cmp (input port clocked by clk)\n"
            f"Endpoint: code[1]$_DFFE_PN0P_ (rising edge-triggered flip-flop clocked by clk)\n"
            f"Path Group: {group}\nPath Type: {kind}\nCorner: {corner}\n\n"
            f"    Delay      Time   Description\n"
            f"-------------------------------------------------------------\n"
            f"   0.2000    0.2000   library {check}\n"
            f"-------------------------------------------------------------\n"
            f"{slack:19.4f}   slack ({status})\n\n\n")


def corner_report(slacks, unit="ns"):
    """slacks: {(check, corner): [(group, slack), ...]} in the order written."""
    text = f"time 1{unit}\n== check_setup\n"
    for (check, corner), paths in slacks.items():
        kind = {"setup": "max", "hold": "min"}[check]
        text += f"== {check} {corner}\n" + "".join(path(group, kind, corner, slack) for group, slack in paths)
    return text


def plain(setup_slow, setup_fast, hold_slow, hold_fast):
    return corner_report({
        ("setup", "slow"): [("clk", setup_slow)], ("hold", "slow"): [("clk", hold_slow)],
        ("setup", "fast"): [("clk", setup_fast)], ("hold", "fast"): [("clk", hold_fast)],
    })


# KNOWN ANSWER

def test_typed_reports(tmp_path):
    result = figures(run(lay_out(tmp_path)))
    assert result == {"violations": 6, "setup_slack_ns": pytest.approx(298.529, abs=1e-3),
                      "hold_slack_ns": pytest.approx(0.1254, abs=1e-4),
                      "leakage_ua": pytest.approx(2.0, rel=1e-3)}


def test_clean_route_counts_zero(tmp_path):
    route = json.loads((CASES / "flow_route.json").read_text())
    route.update({"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0})
    folder = lay_out(tmp_path, drc="", route=json.dumps(route), gds="area_um2 4616.84\ntotal 0\n")
    assert figures(run(folder))["violations"] == 0


@pytest.mark.parametrize("nets, expected", [(0, 5), (4, 9)])
def test_antenna_nets_add_up(tmp_path, nets, expected):
    route = json.loads((CASES / "flow_route.json").read_text())
    route["detailedroute__antenna__violating__nets"] = nets
    assert figures(run(lay_out(tmp_path, route=json.dumps(route))))["violations"] == expected


def test_negative_slack_is_a_figure(tmp_path):
    result = figures(run(lay_out(tmp_path, corners=plain(297.0, 299.0, -0.0312, 0.0840))))
    assert result["hold_slack_ns"] == pytest.approx(-0.0312)


def test_time_unit_of_picoseconds(tmp_path):
    text = plain(297000.0, 299000.0, 310.0, 125.0).replace("time 1ns", "time 1ps")
    result = figures(run(lay_out(tmp_path, corners=text)))
    assert result["setup_slack_ns"] == pytest.approx(297.0)
    assert result["hold_slack_ns"] == pytest.approx(0.125)


# WORST OF THE CORNERS AND GROUPS

@pytest.mark.parametrize("setup_slow, setup_fast, hold_slow, hold_fast", [
    (297.1, 299.3, 0.30, 0.12),
    (299.3, 297.1, 0.12, 0.30),
])
def test_worst_corner_either_order(tmp_path, setup_slow, setup_fast, hold_slow, hold_fast):
    result = figures(run(lay_out(tmp_path, corners=plain(setup_slow, setup_fast, hold_slow, hold_fast))))
    assert result["setup_slack_ns"] == pytest.approx(297.1)
    assert result["hold_slack_ns"] == pytest.approx(0.12)


@pytest.mark.parametrize("first, second", [(0.41, 0.17), (0.17, 0.41)])
def test_worst_path_group_either_order(tmp_path, first, second):
    text = corner_report({
        ("setup", "slow"): [("asynchronous", 498.0), ("clk", 297.5)],
        ("hold", "slow"): [("asynchronous", first), ("clk", second)],
        ("setup", "fast"): [("asynchronous", 297.2), ("clk", 299.0)],
        ("hold", "fast"): [("asynchronous", 0.52), ("clk", 0.60)],
    })
    result = figures(run(lay_out(tmp_path, corners=text)))
    assert result["setup_slack_ns"] == pytest.approx(297.2)
    assert result["hold_slack_ns"] == pytest.approx(0.17)


def test_only_the_named_corners(tmp_path):
    text = plain(297.0, 299.0, 0.30, 0.12) + corner_report({
        ("setup", "typical"): [("clk", 298.0)], ("hold", "typical"): [("clk", 0.01)]}).split("== check_setup\n")[1]
    assert figures(run(lay_out(tmp_path, corners=text)))["hold_slack_ns"] == pytest.approx(0.12)
    assert figures(run(lay_out(tmp_path, corners=text), "--corners", "slow", "typical"))[
        "hold_slack_ns"] == pytest.approx(0.01)


# MISSING OR BROKEN REPORTS

@pytest.mark.parametrize("key", list(FILES))
def test_missing_report_fails(tmp_path, key):
    assert refused(run(lay_out(tmp_path, **{key: None})), "cannot read")


def typed(key):
    return (CASES / FILES[key][2]).read_text()


@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    (typed("corners").replace("time 1ns\n", ""), "time unit"),
    (typed("corners").replace("time 1ns", "time 1s"), "time unit"),
    (typed("corners").replace("298.5287   slack (MET)", "298.5?87   slack (MET)"), "garbled"),
    (typed("corners").replace("298.5287   slack (MET)", "298.5287   slack (VIOLATED)"), "VIOLATED"),
    (typed("corners").replace("0.3527   slack (MET)\n", ""), "cut short"),
    (typed("corners").replace("Corner: fast", "Corner: slow", 1), "corners"),
    (typed("corners").replace("== check_setup\n", "== check_setup\nWarning: There are 9 unconstrained endpoints.\n"),
     "incomplete"),
    (typed("corners").replace("== check_setup\n", ""), "check_setup"),
    (typed("corners").replace("== setup fast", "== setup slow"), "repeats"),
    (typed("corners").replace("== setup fast", "== setup"), "unknown section"),
    (typed("corners").split("== hold fast")[0], "no hold section for the corner fast"),
    (typed("corners").split("== hold fast")[0] + "== hold fast\nNo paths found.\n", "no path"),
    (typed("corners").replace("time 1ns\n", "time 1ns\nslack 0.3\n"), "before any section"),
])
def test_broken_corner_report_fails(tmp_path, text, message):
    assert refused(run(lay_out(tmp_path, corners=text)), message)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text[:-20], "not valid JSON"),
    (lambda text: "[]", "no table"),
    (lambda text: text.replace('"detailedroute__route__drc_errors": 2,', ""), "no metric"),
    (lambda text: text.replace('"detailedroute__antenna__violating__nets": 1', '"x": 1'), "no metric"),
    (lambda text: text.replace('"detailedroute__route__drc_errors": 2', '"detailedroute__route__drc_errors": 2.5'),
     "not a count"),
    (lambda text: text.replace('"detailedroute__route__drc_errors": 2', '"detailedroute__route__drc_errors": 3'),
     "lists 2 violations"),
])
def test_broken_route_metrics_fail(tmp_path, edit, message):
    assert refused(run(lay_out(tmp_path, route=edit(typed("route")))), message)


@pytest.mark.parametrize("text, message", [
    (typed("drc").replace("\tbbox", "\tbox", 1), "unknown line"),
    ("\tsrcs: net:a net:b\n", "unknown line"),
    ("violation type: Short\n\tsrcs: net:a net:b\n" + typed("drc"), "no single bbox"),
])
def test_broken_router_report_fails(tmp_path, text, message):
    assert refused(run(lay_out(tmp_path, drc=text)), message)


@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    (typed("gds").replace("area_um2 4616.84\n", ""), "area"),
    (typed("gds").replace("area_um2 4616.84", "area_um2 0.00"), "empty layout"),
    (typed("gds").replace("total 3\n", ""), "without its total"),
    (typed("gds").replace("total 3", "total 2"), "add up to 3"),
    (typed("gds").replace("rule 1 ", "rule one "), "unknown line"),
])
def test_broken_gds_report_fails(tmp_path, text, message):
    assert refused(run(lay_out(tmp_path, gds=text)), message)


# LEAKAGE

def leakage_case():
    return (CASES / "flow_leakage.rpt").read_text()


def test_leakage_takes_the_total_column(tmp_path):
    text = leakage_case().replace("3.90e-06", "7.80e-06")
    assert figures(run(lay_out(tmp_path, leakage=text)))["leakage_ua"] == pytest.approx(4.0, rel=1e-3)


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("", "0 power tables"),
    ("Total 1 2 3 4\n", "0 power tables"),
    (leakage_case().replace("3.90e-06", "3.90e-0x"), "garbled"),
    (leakage_case().replace("Total  ", "Totals "), "no single Total"),
    (leakage_case() + leakage_case(), "2 power tables"),
])
def test_leakage_report_damaged(tmp_path, text, message):
    assert refused(run(lay_out(tmp_path, leakage=text)), message)


def test_leakage_needs_its_supply(tmp_path):
    result = run_script("flow_figures.py", "--reports", lay_out(tmp_path) / "reports",
                        "--logs", tmp_path / "logs")
    assert result.returncode != 0 and result.stdout == ""
