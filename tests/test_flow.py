# Flow report tests

import pytest

from luzquad import flow
from luzquad.flow import FlowError

DRC_TWO = """violation type: Metal Spacing
\tsrcs: net:clknet_3_2__leaf_trim_sck
\tbbox = (36.3750, 69.0250) - (36.5800, 69.2000) on Layer Metal2
violation type: Short
\tsrcs: net:_012_ net:_013_
\tbbox = (10.0000, 12.0000) - (10.2000, 12.4000) on Layer Metal3
"""


def test_drc_report_counts():
    assert flow.parse_drc_report("") == 0
    assert flow.parse_drc_report(DRC_TWO) == 2


def test_drc_report_refuses_garbled():
    with pytest.raises(FlowError, match="unreadable line"):
        flow.parse_drc_report(DRC_TWO + "Segmentation fault\n")
    with pytest.raises(FlowError, match="no violation entry"):
        flow.parse_drc_report("\tsrcs: net:a\n")


def test_worst_slack():
    assert flow.parse_worst_slack("worst slack max 8.5067\n", "max") == pytest.approx(8.5067)
    assert flow.parse_worst_slack("worst slack min -0.0312\n", "min") == pytest.approx(-0.0312)
    with pytest.raises(FlowError, match="found 0"):
        flow.parse_worst_slack("worst slack min 0.15\n", "max")
    with pytest.raises(FlowError, match="found 2"):
        flow.parse_worst_slack("worst slack max 1\nworst slack max 2\n", "max")
    with pytest.raises(FlowError, match="unreadable"):
        flow.parse_worst_slack("worst slack max 8.5ns\n", "max")
    for text in ("worst slack max INF\n", "worst slack max 1e+30\n"):
        with pytest.raises(FlowError, match="not a timed path"):
            flow.parse_worst_slack(text, "max")


def test_routing_and_electrical():
    assert flow.parse_routing("antenna violations 2\nrouted 1\n") == (2, True)
    assert flow.parse_routing("antenna violations 0\nrouted 0\n") == (0, False)
    with pytest.raises(FlowError, match="routed"):
        flow.parse_routing("antenna violations 0\n")
    report = "max slew\n\nPin Limit Slew Slack\n_01_/A 0.50 0.62 -0.12 (VIOLATED)\nx/Y 0.5 0.7 -0.2 (VIOLATED)\n"
    assert flow.parse_electrical(report) == 2
    assert flow.parse_electrical("") == 0


def test_constraints_must_be_complete():
    flow.check_constraints("\n")
    with pytest.raises(FlowError, match="missing set_input_delay"):
        flow.check_constraints("Warning: There is 1 input port missing set_input_delay.\n  rstn\n")


def _corner(setup, hold, antenna=0, unrouted=0, electrical=0):
    return {"setup": setup, "hold": hold, "antenna": antenna, "unrouted": unrouted, "electrical": electrical}


def test_summary_takes_the_worst_of_either_order():
    first = flow.summarize(1, {"slow": _corner(8.5, 0.4, antenna=1), "fast": _corner(9.4, 0.15, unrouted=1)})
    second = flow.summarize(1, {"fast": _corner(9.4, 0.15, unrouted=1), "slow": _corner(8.5, 0.4, antenna=1)})
    assert first == second == {"violations": 3, "setup_slack_ns": 8.5, "hold_slack_ns": 0.15}
    with pytest.raises(FlowError):
        flow.summarize(0, {})


def test_missing_report_fails(tmp_path):
    for name, text in (("slow.check_setup.rpt", ""), ("slow.routing.rpt", "antenna violations 0\nrouted 1\n"),
                       ("slow.worst_setup.rpt", "worst slack max 8.5\n"), ("slow.electrical.rpt", "")):
        (tmp_path / name).write_text(text)
    with pytest.raises(FlowError, match="slow.worst_hold.rpt"):
        flow.read_corner(tmp_path, "slow")
    (tmp_path / "slow.worst_hold.rpt").write_text("worst slack min 0.36\n")
    assert flow.read_corner(tmp_path, "slow") == _corner(8.5, 0.36)
