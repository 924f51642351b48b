# ============================================================================
# flow_bench.py : routed tick_ready, violations and slacks per corner
# ============================================================================

import importlib.util
import math
import os
import re
import shutil
import sys
from pathlib import Path

ROOT        = Path(__file__).resolve().parent.parent
FLOW_DIR    = ROOT / "flow"
RUN_FLOW    = FLOW_DIR / "run_flow.sh"
STA_TCL     = FLOW_DIR / "final_sta.tcl"
ANTENNA_TCL = FLOW_DIR / "final_antennas.tcl"
SDC         = FLOW_DIR / "tick_ready.sdc"

DESIGN   = "tick_ready"
PLATFORM = "ihp-sg13g2"
VARIANT  = "base"

FLOW_TIMEOUT_S = 1800
STA_TIMEOUT_S  = 300
SLACK_AGREE_NS = 1e-3

# corner, path check, figure
CHECKS = (
    ("slow", "max", "setup_slack_ns"),
    ("fast", "min", "hold_slack_ns"),
)

DRC_RECORD    = re.compile(r"^violation type:\s*\S")
DRC_BBOX      = re.compile(r"^\s+bbox\s*=\s*\(.*\)\s*-\s*\(.*\)\s+on Layer\s+\S+\s*$")
ANTENNA_NETS  = re.compile(r"^\[INFO ANT-0002\] Found (\S+) net violations\.\s*$")
ANTENNA_PINS  = re.compile(r"^\[INFO ANT-0001\] Found (\S+) pin violations\.\s*$")
LIBERTY_READ  = re.compile(r"^read_liberty -corner (\S+) (\S+)\s*$")
PATH_TYPE     = re.compile(r"^Path Type:\s*(\S+)\s*$")
PATH_SLACK    = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
WORST_SLACK   = re.compile(r"^worst slack (\S+) (\S+)\s*$")
TOOL_ERROR    = re.compile(r"^\s*(\[ERROR\b|Error\b|Signal \d+ received)")
GATING_MARK   = re.compile(r"^clock gating check (\S+)\s*$")
ENDPOINT      = re.compile(r"^Endpoint:\s*(\S+)\s*(.*)$")
GATING_END    = re.compile(r"^\((rising|falling) clock gating-check end-point clocked by \S+\)$")

# The kit's clock gate, by its instance name in rtl/tick_ready.sv
GATE_INSTANCE = "clock_gate"

# Importing writes no bytecode, so the tree stays as the run found it.
sys.dont_write_bytecode = True
_spec = importlib.util.spec_from_file_location("trim", ROOT / "tools" / "trim.py")
trim = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(trim)
emit = trim.emit


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Report parsers
# ----------------------------------------------------------------------------

def refuse_tool_errors(text, label):
    for line in text.splitlines():
        if TOOL_ERROR.match(line):
            raise FlowError(f"{label}: tool error: {line.strip()}")


def count_drc(text, label):
    # The detailed router writes an empty report when it ends clean.
    count = 0
    bbox_seen = True
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if DRC_RECORD.match(line):
            if not bbox_seen:
                raise FlowError(f"{label}: violation {count} has no bbox line")
            count += 1
            bbox_seen = False
        elif line[0].isspace() and count:
            if DRC_BBOX.match(line):
                bbox_seen = True
        else:
            raise FlowError(f"{label}: line {number} is not part of a violation: {line.strip()}")
    if not bbox_seen:
        raise FlowError(f"{label}: violation {count} has no bbox line")
    return count


def single_count(text, pattern, what, label):
    values = [m.group(1) for m in map(pattern.match, text.splitlines()) if m]
    if len(values) != 1:
        raise FlowError(f"{label}: {len(values)} lines of {what}, expected one")
    if not values[0].isdigit():
        raise FlowError(f"{label}: {what} = {values[0]} is not a count")
    return int(values[0])


def count_antenna_nets(text, label):
    refuse_tool_errors(text, label)
    nets = single_count(text, ANTENNA_NETS, "antenna net violations", label)
    pins = single_count(text, ANTENNA_PINS, "antenna pin violations", label)
    if (nets == 0) != (pins == 0):
        raise FlowError(f"{label}: {nets} violating nets against {pins} violating pins")
    return nets


def corner_libraries(text, label):
    libraries = {}
    for line in text.splitlines():
        m = LIBERTY_READ.match(line)
        if m:
            libraries.setdefault(m.group(1), []).append(m.group(2))
    missing = [corner for corner, _, _ in CHECKS if corner not in libraries]
    if missing:
        raise FlowError(f"{label}: no Liberty read for corner {', '.join(missing)}")
    return libraries


def path_slacks(lines, what):
    # each path's slack line, its sign checked against MET or VIOLATED
    slacks = []
    for m in map(PATH_SLACK.match, lines):
        if not m:
            continue
        try:
            slack = float(m.group(1))
        except ValueError:
            raise FlowError(f"{what} {m.group(1)} is not a number") from None
        if not math.isfinite(slack) or (slack < 0) != (m.group(2) == "VIOLATED"):
            raise FlowError(f"{what} {m.group(1)} marked {m.group(2)}")
        slacks.append(slack)
    return slacks


def worst_slack(text, check, label):
    refuse_tool_errors(text, label)
    path_types = [m.group(1) for m in map(PATH_TYPE.match, text.splitlines()) if m]
    wrong = sorted(set(path_types) - {check})
    if wrong:
        raise FlowError(f"{label}: paths of type {', '.join(wrong)} in a {check} report")

    slacks = path_slacks(text.splitlines(), f"{label}: slack")
    if not slacks or len(slacks) != len(path_types):
        raise FlowError(f"{label}: {len(slacks)} path slacks for {len(path_types)} paths")

    totals = [m.groups() for m in map(WORST_SLACK.match, text.splitlines()) if m]
    if len(totals) != 1 or totals[0][0] != check:
        raise FlowError(f"{label}: expected one 'worst slack {check}' line, found {totals}")
    try:
        total = float(totals[0][1])
    except ValueError:
        raise FlowError(f"{label}: worst slack {totals[0][1]} is not a number") from None

    worst = min(slacks)
    if not math.isfinite(total) or abs(total - worst) > SLACK_AGREE_NS:
        raise FlowError(f"{label}: worst slack {totals[0][1]} against {worst} over the paths")
    return worst


def gating_slack(text, check, label):
    """Worst slack of the gating check on the clock gate's enable, from the
    section that final_sta.tcl prints after its marker line."""
    refuse_tool_errors(text, label)
    lines = text.splitlines()
    marks = [(number, m.group(1)) for number, m in enumerate(map(GATING_MARK.match, lines)) if m]
    if len(marks) != 1 or marks[0][1] != check:
        raise FlowError(f"{label}: expected one 'clock gating check {check}' line, found "
                        f"{[found for _, found in marks]}")
    section = lines[marks[0][0] + 1:]

    # An endpoint may carry its description on the next line
    endpoints = []
    for number, line in enumerate(section):
        m = ENDPOINT.match(line)
        if m:
            detail = m.group(2).strip() or (section[number + 1].strip() if number + 1 < len(section) else "")
            if m.group(1) != GATE_INSTANCE or not GATING_END.match(detail):
                raise FlowError(f"{label}: path to {m.group(1)} {detail} is not the gating check "
                                f"of {GATE_INSTANCE}")
            endpoints.append(m.group(1))
    path_types = [m.group(1) for m in map(PATH_TYPE.match, section) if m]
    slacks = path_slacks(section, f"{label}: gating slack")
    if not endpoints or not (len(endpoints) == len(path_types) == len(slacks)):
        raise FlowError(f"{label}: {len(slacks)} gating slacks for {len(endpoints)} endpoints "
                        f"and {len(path_types)} paths")
    if set(path_types) != {check}:
        raise FlowError(f"{label}: gating paths of type {', '.join(sorted(set(path_types)))} "
                        f"in a {check} report")
    return min(slacks)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def read_report(path, label):
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise FlowError(f"{label}: cannot read {path}: {error.strerror}") from None


def run_tool(command, log_path, env, timeout_s, label):
    try:
        trim.run_logged(command, ROOT, env, log_path, label, timeout_s)
    except trim.TrimError as error:
        raise FlowError(str(error)) from None
    return read_report(log_path, label)


def run(environ):
    if not environ.get("SIGNOFF_DIR"):
        raise FlowError("environment lacks SIGNOFF_DIR")
    if not environ.get("FLOW_HOME"):
        raise FlowError("environment lacks FLOW_HOME")
    openroad = shutil.which("openroad", path=environ.get("PATH", os.defpath))
    if openroad is None:
        raise FlowError("openroad is not on PATH")

    work = Path(environ["SIGNOFF_DIR"]).resolve()
    orfs = work / "orfs"
    results = orfs / "results" / PLATFORM / DESIGN / VARIANT
    reports = orfs / "reports" / PLATFORM / DESIGN / VARIANT
    logs    = orfs / "logs" / PLATFORM / DESIGN / VARIANT
    work.mkdir(parents=True, exist_ok=True)
    env = dict(environ)

    # Flow from an empty folder
    run_tool(["bash", str(RUN_FLOW), str(orfs)], work / "flow.log", env, FLOW_TIMEOUT_S, "flow")
    final_odb  = results / "6_final.odb"
    final_spef = results / "6_final.spef"
    for path in (final_odb, final_spef):
        if not path.is_file():
            raise FlowError(f"flow: {path} was not written")

    # Routing DRC and antennas
    drc_report = reports / "5_route_drc.rpt"
    drc = count_drc(read_report(drc_report, "route DRC"), str(drc_report))
    antenna_log = run_tool([openroad, "-no_init", "-threads", "1", "-exit", str(ANTENNA_TCL)],
                           work / "antennas.log", dict(env, FINAL_ODB=str(final_odb)),
                           STA_TIMEOUT_S, "antenna check")
    antennas = count_antenna_nets(antenna_log, str(work / "antennas.log"))

    emit(f"# routing DRC: {drc} in {drc_report.relative_to(work)} (detailed router, fillers placed)")
    emit(f"# antennas: {antennas} violating nets from check_antennas on 6_final.odb")
    emit(f"violations = {drc + antennas}")

    # One corner a session
    final_log = logs / "6_report.log"
    libraries = corner_libraries(read_report(final_log, "flow log"), str(final_log))
    gating = []
    for corner, check, figure in CHECKS:
        log_path = work / f"sta_{corner}.log"
        corner_env = dict(env, FINAL_ODB=str(final_odb), FINAL_SPEF=str(final_spef),
                          STA_LIBS=" ".join(libraries[corner]), STA_SDC=str(SDC),
                          STA_CHECK=check)
        text = run_tool([openroad, "-no_init", "-threads", "1", "-exit", str(STA_TCL)],
                        log_path, corner_env, STA_TIMEOUT_S, f"{corner} timing")
        slack = worst_slack(text, check, str(log_path))
        names = ", ".join(Path(library).name for library in libraries[corner])
        emit(f"# {figure}: {corner} corner alone ({names}), extracted layout "
             f"6_final.odb with 6_final.spef, {SDC.relative_to(ROOT)} with 5 % derate")
        emit(f"{figure} = {slack:.4f}")
        gating.append((corner, check, gating_slack(text, check, str(log_path))))

    # Setup of the gate's enable at slow, hold at fast
    for corner, check, slack in gating:
        kind = "setup" if check == "max" else "hold"
        emit(f"# gating {kind} slack of {GATE_INSTANCE}/GATE at {corner}: {slack:.4f} ns")
    emit(f"gating_slack_ns = {min(slack for _, _, slack in gating):.4f}")


def main(environ=None):
    try:
        run(os.environ if environ is None else environ)
    except FlowError as error:
        print(f"flow_bench: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
