# ============================================================================
# logic_bench.py : Icarus runs of tick_ready, RTL and kit cells
# ============================================================================

import argparse
import os
import re
import shutil
import sys
from pathlib import Path

# trim.py beside this file holds the logged tool run; no bytecode is written
sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent))
import trim  # noqa: E402

# ----------------------------------------------------------------------------
# Files, timing sets and limits
# ----------------------------------------------------------------------------

ROOT        = Path(__file__).resolve().parent.parent
RTL         = ROOT / "rtl" / "tick_ready.sv"
SYNTH       = ROOT / "rtl" / "synth.tcl"
BENCH       = ROOT / "benches" / "tick_ready_tb.sv"
RESET_BENCH = ROOT / "benches" / "tick_ready_reset_tb.sv"
KIT_MODELS  = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "verilog"
TOOLS       = ("yosys", "iverilog", "vvp")
RUN_TIMEOUT = 600

# Period and first OSC edge after release come from the model's parameter
# sets of the extracted macro (doc/records, written by make model-records):
# each corner at its own trim code, and the untrimmed extremes, slow at code
# 0000 and fast at code 1111.
PARAMETER_SETS = ROOT / "doc" / "records"
CORNERS        = ("tt", "slow", "fast")
EXTREMES       = (("slow", 0), ("fast", 15))

COUNT_NET     = "ready_count"
COUNT_BITS    = 3
COUNT_DEFINE  = "COUNT_FLOP_{bit}"
INSTANCE      = re.compile(r"^\s*(sg13g2_\w+)\s+(\S+)\s*\((.*?)\);", re.MULTILINE | re.DOTALL)
PIN           = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")

BENCH_SUMMARY = re.compile(r"^tick_ready_tb: (\d+) checks, (\d+) failures$")
RESET_SUMMARY = re.compile(r"^tick_ready_reset_tb: (\d+) cases, (\d+) samples, (\d+) unknown outputs$")
BENCH_FAIL    = re.compile(r"^FAIL at ")
RESET_UNKNOWN = re.compile(r"^UNKNOWN at ")
SIM_ERROR     = re.compile(r"\berror\b|\bfatal\b|\bsorry\b|^FAIL:", re.IGNORECASE)


class LogicError(Exception):
    pass


# ----------------------------------------------------------------------------
# Timing from the model
# ----------------------------------------------------------------------------

def model_timings(folder=PARAMETER_SETS):
    import dataclasses
    sys.path.insert(0, str(ROOT))
    from model import timing
    from model.parameters import ParameterError, load

    timings = []
    try:
        sets = {corner: load(folder / f"model_parameters_{corner}.json") for corner in CORNERS}
        for corner in CORNERS:
            name = f"{corner} code {sets[corner].code}"
            timings.append((name, *timing.clock_timing(sets[corner])))
        for corner, code in EXTREMES:
            untrimmed = dataclasses.replace(sets[corner], code=code)
            timings.append((f"{corner} code {code}", *timing.clock_timing(untrimmed)))
    except (ParameterError, ValueError, ZeroDivisionError) as error:
        raise LogicError(f"model timing: {error}") from None
    return [(name, round(period, 1), round(first_edge, 1)) for name, period, first_edge in timings]


# ----------------------------------------------------------------------------
# Simulator output
# ----------------------------------------------------------------------------

def summary_line(text, pattern, label):
    matches = [pattern.match(line.strip()) for line in text.splitlines()]
    matches = [match for match in matches if match]
    if len(matches) != 1:
        raise LogicError(f"{label}: {len(matches)} summary lines, expected one")
    return [int(group) for group in matches[0].groups()]


# A failed check is listed and counted. A "FAIL:" line without a time is a
# bench that could not run, such as a missing plusarg or its time limit.
def simulator_errors(text):
    lines = [line.strip() for line in text.splitlines()]
    return [line for line in lines
            if SIM_ERROR.search(line) and not BENCH_FAIL.match(line) and not RESET_UNKNOWN.match(line)]


def read_bench(text, label):
    """Failure count of one run of the self-checking bench."""
    errors = simulator_errors(text)
    if errors:
        raise LogicError(f"{label}: {errors[0]}")
    checks, failures = summary_line(text, BENCH_SUMMARY, label)
    if checks == 0:
        raise LogicError(f"{label}: the bench made no check")
    listed = sum(1 for line in text.splitlines() if BENCH_FAIL.match(line.strip()))
    if listed != failures:
        raise LogicError(f"{label}: summary gives {failures} failures but {listed} are listed")
    return failures


def read_reset(text, label):
    """Unknown-output count of one run of the reset test."""
    errors = simulator_errors(text)
    if errors:
        raise LogicError(f"{label}: {errors[0]}")
    cases, samples, unknowns = summary_line(text, RESET_SUMMARY, label)
    if cases == 0 or samples == 0:
        raise LogicError(f"{label}: the reset test sampled nothing")
    if unknowns > 0 and not any(RESET_UNKNOWN.match(line.strip()) for line in text.splitlines()):
        raise LogicError(f"{label}: {unknowns} unknown outputs but none is listed")
    return unknowns


# ----------------------------------------------------------------------------
# Count flops of the netlist
# ----------------------------------------------------------------------------

def count_flops(text):
    """Instance of the kit flop that drives each bit of the ready count."""
    drivers = {}
    for cell, name, pins in INSTANCE.findall(text):
        connections = dict(PIN.findall(pins))
        for bit in range(COUNT_BITS):
            if connections.get("Q") == f"{COUNT_NET}[{bit}]":
                drivers.setdefault(bit, []).append((cell, name, connections))

    flops = []
    for bit in range(COUNT_BITS):
        found = drivers.get(bit, [])
        if len(found) != 1:
            raise LogicError(f"netlist: {len(found)} cells drive {COUNT_NET}[{bit}] from Q, "
                             f"expected one flop")
        cell, name, connections = found[0]
        if "D" not in connections or "CLK" not in connections:
            raise LogicError(f"netlist: {name} ({cell}) drives {COUNT_NET}[{bit}] "
                             f"but has no D and CLK")
        if not re.fullmatch(r"[A-Za-z_][\w$]*", name):
            raise LogicError(f"netlist: flop name {name} of {COUNT_NET}[{bit}] is escaped")
        flops.append(name)
    return flops


def count_defines(flops):
    return [f"-D{COUNT_DEFINE.format(bit=bit)}=dut.{name}" for bit, name in enumerate(flops)]


# ----------------------------------------------------------------------------
# Kit cell models
# ----------------------------------------------------------------------------

def cell_models(kit_folder, work):
    """Copy of the kit's cell models that Icarus can compile."""
    cells = kit_folder / "sg13g2_stdcell.v"
    primitives = kit_folder / "sg13g2_udp.v"
    try:
        lines = cells.read_text().splitlines()
    except OSError as error:
        raise LogicError(f"cannot read {cells}: {error.strerror}") from None
    if not primitives.is_file():
        raise LogicError(f"cannot read {primitives}")

    # Icarus refuses an ifnone condition on an edge-sensitive path. The
    # condition and its path line are dropped, because every path delay of
    # the kit's models is zero.
    kept = []
    skip_path = False
    for line in lines:
        if skip_path:
            skip_path = False
        elif line.strip() == "ifnone":
            skip_path = True
        else:
            kept.append(line)

    copy = work / "sg13g2_stdcell_icarus.v"
    copy.write_text("// Generated by tools/logic_bench.py from the kit's sg13g2_stdcell.v,\n"
                    "// with its ifnone path delays removed\n" + "\n".join(kept) + "\n")
    return [copy, primitives]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

class Runner:

    def __init__(self, environ, work):
        self.work = Path(work)
        self.env = dict(environ, TMPDIR=environ.get("TMPDIR", "/tmp"))
        self.tools = {}
        for name in TOOLS:
            path = shutil.which(name, path=environ.get("PATH", os.defpath))
            if path is None:
                raise LogicError(f"{name} is not on PATH")
            self.tools[name] = path
        if not environ.get("PDK_ROOT"):
            raise LogicError("PDK_ROOT is not set")
        self.kit_folder = Path(environ["PDK_ROOT"]) / KIT_MODELS
        if not self.kit_folder.is_dir():
            raise LogicError(f"cannot read the kit's cell models in {self.kit_folder}")
        self.work.mkdir(parents=True, exist_ok=True)

    def command(self, arguments, label, log_name):
        try:
            return trim.run_logged(arguments, ROOT, self.env, self.work / log_name, label,
                                   RUN_TIMEOUT)
        except trim.TrimError as error:
            raise LogicError(str(error)) from None

    def synthesise(self):
        synth_dir = self.work / "synth"
        synth_dir.mkdir(exist_ok=True)
        self.env["LOGIC_DIR"] = str(synth_dir.resolve())
        self.command([self.tools["yosys"], "-q", "-c", str(SYNTH)], "yosys", "synth.log")
        netlist = synth_dir / "tick_ready.v"
        if not netlist.is_file():
            raise LogicError(f"yosys wrote no {netlist}")
        return netlist

    def compile(self, name, sources, defines=()):
        image = self.work / f"{name}.vvp"
        self.command([self.tools["iverilog"], "-g2012", *defines, "-o", str(image),
                      *map(str, sources)],
                     f"iverilog {name}", f"{name}.compile.log")
        return image

    def simulate(self, image, label, log_name, *plusargs):
        return self.command([self.tools["vvp"], "-n", str(image), *plusargs], label, log_name)


def emit(line):
    print(line, flush=True)


def run(environ, work):
    timings = model_timings()
    runner = Runner(environ, work)
    netlist = runner.synthesise()
    cells = cell_models(runner.kit_folder, runner.work)

    # The RTL places the kit's clock gate and park latch by name, so both
    # views are compiled with the kit's cell models. The netlist's bench
    # forces the count through the D pins of these flops.
    flops = count_flops(netlist.read_text())
    emit(f"# netlist count flops: {' '.join(flops)}")
    views = (
        ("rtl",  [RTL, *cells],     [],             []),
        ("gate", [netlist, *cells], ["+netlist"],   count_defines(flops)),
    )
    for view, design, plusargs, defines in views:
        bench = runner.compile(f"bench_{view}", [*design, BENCH], defines)
        reset = runner.compile(f"reset_{view}", [*design, RESET_BENCH])
        for name, period, first_edge in timings:
            timing = [f"+period_ns={period}", f"+first_edge_ns={first_edge}"]
            label = f"{view}, {name} timing"
            stem = f"{view}_{name.replace(' ', '_')}"
            text = runner.simulate(bench, f"bench {label}", f"bench_{stem}.log",
                                   *plusargs, *timing)
            failures = read_bench(text, f"bench {label}")
            text = runner.simulate(reset, f"reset test {label}", f"reset_{stem}.log", *timing)
            unknowns = read_reset(text, f"reset test {label}")
            emit(f"# {view}, {name}, period {period} ns, first edge {first_edge} ns (model)")
            emit(f"failures = {failures}")
            emit(f"unknown_outputs = {unknowns}")


def main(argv=None, environ=None):
    parser = argparse.ArgumentParser(description="Icarus runs of tick_ready for signoff.")
    parser.add_argument("--work", help="work folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    environ = os.environ if environ is None else environ

    try:
        work = args.work or environ.get("SIGNOFF_DIR")
        if not work:
            raise LogicError("no work folder: give --work or set SIGNOFF_DIR")
        run(environ, work)
    except LogicError as error:
        print(f"logic_bench: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
