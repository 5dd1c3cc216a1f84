# ------------------------------------------------------------------------------------------
# test_flow.py    Report parsing of the sequencer's flow script
# ------------------------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import flow  # noqa: E402

TIMING_LOG = """\
[INFO RCX-0443] 280 nets finished
corner = slow
setup_slack_ns = 4.9841
hold_slack_ns = 0.3855
electrical_violations = 0
cells = 277
cell_area_um2 = 4323.7
derate_pct = 5.00
"""

DRC_ENTRY = """\
violation type: Short
\tsrcs: net:_042_ net:_117_
\tbbox = ( 41.52, 60.3 ) - ( 41.72, 60.5 ) on Layer Metal2
"""

METRICS = {"detailedroute__route__drc_errors": 2, "detailedroute__antenna__violating__nets": 1,
           "detailedroute__route__wirelength": 5231}


# ---- Timing figures ------------------------------------------------------------------------

def test_timing_figures_of_a_known_run():
    figures = flow.parse_figures(TIMING_LOG, flow.TIMING_FIGURES)
    assert figures["setup_slack_ns"] == pytest.approx(4.9841)
    assert figures["hold_slack_ns"] == pytest.approx(0.3855)
    assert figures["derate_pct"] == pytest.approx(5.0)
    assert figures["cells"] == 277


def test_negative_slack_is_read():
    text = TIMING_LOG.replace("hold_slack_ns = 0.3855", "hold_slack_ns = -0.0210")
    assert flow.parse_figures(text, flow.TIMING_FIGURES)["hold_slack_ns"] == pytest.approx(-0.021)


def test_cut_timing_log_fails():
    cut = TIMING_LOG[:TIMING_LOG.index("hold_slack_ns")]
    with pytest.raises(flow.FlowError, match="hold_slack_ns"):
        flow.parse_figures(cut, flow.TIMING_FIGURES)


@pytest.mark.parametrize("garbled", ["hold_slack_ns = ", "hold_slack_ns = 0.38x55",
                                     "hold_slack_ns = nan", "hold_slack_ns = INF",
                                     "hold_slack_ns 0.3855"])
def test_garbled_figure_fails(garbled):
    text = TIMING_LOG.replace("hold_slack_ns = 0.3855", garbled)
    with pytest.raises(flow.FlowError, match="hold_slack_ns"):
        flow.parse_figures(text, flow.TIMING_FIGURES)


def test_figure_printed_twice_fails():
    with pytest.raises(flow.FlowError, match="twice"):
        flow.parse_figures(TIMING_LOG + "setup_slack_ns = 9.0\n", flow.TIMING_FIGURES)


# ---- Routing violations --------------------------------------------------------------------

def test_empty_drc_report_is_clean():
    assert flow.drc_report_count("") == 0


def test_drc_entries_counted():
    assert flow.drc_report_count(DRC_ENTRY * 3) == 3


def test_cut_drc_report_fails():
    text = DRC_ENTRY * 2
    with pytest.raises(flow.FlowError, match="cut"):
        flow.drc_report_count(text[:text.rindex("\tbbox")])


def test_garbled_drc_report_fails():
    text = DRC_ENTRY + DRC_ENTRY.replace("on Layer Metal2", "on Metal2")
    with pytest.raises(flow.FlowError, match="garbled"):
        flow.drc_report_count(text)


def test_route_metrics_of_a_known_run():
    assert flow.route_metric_counts(json.dumps(METRICS)) == (2, 1)


@pytest.mark.parametrize("text", [
    json.dumps(METRICS)[:40],
    json.dumps({"detailedroute__route__drc_errors": 0}),
    json.dumps(dict(METRICS, detailedroute__route__drc_errors="0")),
    json.dumps(dict(METRICS, detailedroute__route__drc_errors=-1)),
    "[]",
])
def test_bad_route_metrics_fail(text):
    with pytest.raises(flow.FlowError):
        flow.route_metric_counts(text)


def flow_folder(tmp_path, report, metrics):
    work = tmp_path / "orfs"
    reports = work / "reports" / flow.PLATFORM / flow.DESIGN / "base"
    logs = work / "logs" / flow.PLATFORM / flow.DESIGN / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if report is not None:
        (reports / "5_route_drc.rpt").write_text(report)
    (logs / "5_2_route.json").write_text(json.dumps(metrics))
    return work


def test_route_violations_of_a_folder(tmp_path):
    assert flow.route_violations(flow_folder(tmp_path, DRC_ENTRY * 2, METRICS)) == 3


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.route_violations(flow_folder(tmp_path, None, METRICS))


def test_report_against_metrics_mismatch_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="metrics"):
        flow.route_violations(flow_folder(tmp_path, DRC_ENTRY, METRICS))


# ---- Run folder ----------------------------------------------------------------------------

@pytest.mark.parametrize("folder, allowed", [
    (Path("/tmp/flow_run"), True),
    (flow.ROOT / "build" / "flow", True),
    (flow.ROOT / "build", False),
    (flow.ROOT / "flow" / "run", False),
    (flow.ROOT, False),
    (Path("/opt/orfs/flow/designs/run"), False),
])
def test_run_folder(folder, allowed):
    if allowed:
        flow.check_folder(folder, Path("/opt/orfs/flow"))
    else:
        with pytest.raises(flow.FlowError):
            flow.check_folder(folder, Path("/opt/orfs/flow"))
