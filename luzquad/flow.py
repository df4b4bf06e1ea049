# OpenROAD flow of the control logic

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

PLATFORM = "ihp-sg13g2"
DESIGN = "luzquad_ctrl"
THREADS = 2

# Liberty of each corner, as the platform gives it to the flow
CORNER_LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(RuntimeError):
    """A flow step or report that gives no figure."""


def _read(path):
    try:
        return Path(path).read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from None


def parse_drc_report(text, name="DRC report"):
    """Violations in a detailed router's DRC report; an empty report has none."""
    count = 0
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not line[0].isspace():
            raise FlowError(f"{name}:{number}: unreadable line '{line.strip()}'")
    if text.strip() and count == 0:
        raise FlowError(f"{name}: no violation entry in a non-empty report")
    return count


def parse_worst_slack(text, kind, name="slack report"):
    """Worst slack in ns from 'report_worst_slack -max' (kind max) or '-min' (kind min)."""
    found = re.findall(rf"^worst slack {kind}\s+(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{name}: expected one 'worst slack {kind}' line, found {len(found)}")
    try:
        slack = float(found[0])
    except ValueError:
        raise FlowError(f"{name}: unreadable slack '{found[0]}'") from None
    if slack != slack or abs(slack) > 1e6:
        raise FlowError(f"{name}: slack {found[0]} is not a timed path's")
    return slack


def parse_routing(text, name="routing report"):
    """Antenna violations and whether every net is routed."""
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(antenna violations|routed)\s+(\d+)", line.strip())
        if match:
            values[match.group(1)] = int(match.group(2))
    for key in ("antenna violations", "routed"):
        if key not in values:
            raise FlowError(f"{name}: no '{key}' line")
    return values["antenna violations"], values["routed"] == 1


def parse_electrical(text, name="electrical report"):
    """Slew, capacitance and fanout violators in 'report_check_types -violators'."""
    return sum(1 for line in text.splitlines() if "(VIOLATED)" in line)


def check_constraints(text, name="check_setup report"):
    """Refuse constraints that leave a path untimed."""
    findings = [line.strip() for line in text.splitlines() if line.strip()]
    if findings:
        raise FlowError(f"{name}: constraints incomplete: {'; '.join(findings[:4])}")


def read_corner(reports, corner):
    """Figures of one corner from the readout's reports."""
    reports = Path(reports)
    check_constraints(_read(reports / f"{corner}.check_setup.rpt"), f"{corner}.check_setup.rpt")
    antenna, routed = parse_routing(_read(reports / f"{corner}.routing.rpt"), f"{corner}.routing.rpt")
    return {
        "setup": parse_worst_slack(_read(reports / f"{corner}.worst_setup.rpt"), "max", f"{corner}.worst_setup.rpt"),
        "hold": parse_worst_slack(_read(reports / f"{corner}.worst_hold.rpt"), "min", f"{corner}.worst_hold.rpt"),
        "antenna": antenna,
        "unrouted": 0 if routed else 1,
        "electrical": parse_electrical(_read(reports / f"{corner}.electrical.rpt"), f"{corner}.electrical.rpt"),
    }


def summarize(drc_violations, corners):
    """The figures over all corners: violations summed, the worst slack of each kind."""
    if not corners:
        raise FlowError("no corner was read")
    violations = drc_violations
    for figures in corners.values():
        violations += figures["antenna"] + figures["unrouted"] + figures["electrical"]
    return {
        "violations": violations,
        "setup_slack_ns": min(figures["setup"] for figures in corners.values()),
        "hold_slack_ns": min(figures["hold"] for figures in corners.values()),
    }


def _run(command, log, cwd, environment):
    with open(log, "w", encoding="utf-8") as output:
        result = subprocess.run(command, cwd=cwd, env=environment, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = _read(log).splitlines()[-15:]
        raise FlowError(f"{' '.join(map(str, command[:3]))} ... exited with {result.returncode}; "
                        f"last lines of {log}:\n" + "\n".join(tail))


def run(root, work):
    """Run the stock flow to the routed block, then read each corner alone."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name OpenROAD-flow-scripts' flow folder")
    platform = Path(flow_home, "platforms", PLATFORM)
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")

    # Start from an empty work folder of its own
    root = Path(root).resolve()
    work = Path(work).resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    environment = dict(os.environ, LUZQUAD_ROOT=str(root))
    environment.pop("MAKEFLAGS", None)
    environment.pop("MFLAGS", None)

    # Run synthesis to detailed routing
    print(f"flow: stock flow of {DESIGN} on {PLATFORM} in {work}", file=sys.stderr)
    _run(["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={root / 'flow' / 'config.mk'}",
          f"WORK_HOME={work}", "route"], work / "flow.log", work, environment)
    results = work / "results" / PLATFORM / DESIGN / "base"
    flow_reports = work / "reports" / PLATFORM / DESIGN / "base"
    drc = parse_drc_report(_read(flow_reports / "5_route_drc.rpt"), "5_route_drc.rpt")
    print(f"flow: routed, {drc} DRC violations", file=sys.stderr)

    # Read each corner in a session of its own
    reports = work / "readout"
    reports.mkdir()
    corners = {}
    for corner, liberty in CORNER_LIBERTY.items():
        environment.update(
            LUZQUAD_CORNER=corner,
            LUZQUAD_REPORTS=str(reports),
            LUZQUAD_LIBERTY=str(platform / "lib" / liberty),
            LUZQUAD_ODB=str(results / "5_route.odb"),
            LUZQUAD_SDC=str(root / "flow" / "luzquad_ctrl.sdc"),
            LUZQUAD_RCX_RULES=str(platform / "rcx_patterns.rules"),
        )
        _run(["openroad", "-exit", "-no_init", "-threads", str(THREADS), str(root / "flow" / "readout.tcl")],
             reports / f"{corner}.log", work, environment)
        corners[corner] = read_corner(reports, corner)
        figures = corners[corner]
        print(f"flow: {corner}: setup {figures['setup']:.3f} ns, hold {figures['hold']:.3f} ns, "
              f"{figures['antenna']} antenna, {figures['electrical']} slew/cap/fanout violations, "
              f"{'routed' if not figures['unrouted'] else 'NOT routed'}", file=sys.stderr)
    return drc, corners


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m luzquad.flow (works in $SIGNOFF_DIR/flow, or build/flow outside signoff)",
              file=sys.stderr)
        return 2
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(signoff_dir, "flow") if signoff_dir else Path("build", "flow")
    try:
        drc, corners = run(Path.cwd(), work)
        figures = summarize(drc, corners)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for corner, values in corners.items():
        print(f"setup_slack_{corner}_ns = {values['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {values['hold']:.4f}")
    print(f"violations = {figures['violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {usage.ru_utime + usage.ru_stime:.0f} s of CPU in the flow and readout", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
