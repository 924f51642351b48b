# ============================================================================
# trim.py : trim code and drift of tick at one corner
# ============================================================================

import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

# ----------------------------------------------------------------------------
# Trim law, sweep and limits
# ----------------------------------------------------------------------------

SEGMENTS      = 35
MID_CODE      = 8
CODE_MIN      = 0
CODE_MAX      = 15
TARGET_MHZ    = 2.00
TRIM_VDD      = 1.2
TRIM_TEMP     = 27
SWEEP_VDDS    = (1.08, 1.2, 1.32)
SWEEP_TEMPS   = (-40, 0, 27, 85, 125)
MAX_JOBS      = 3
RUN_TIMEOUT_S = 1800

ROOT      = Path(__file__).resolve().parent.parent
MACRO     = "tick_osc"
FIXTURE   = ROOT / "benches" / "osc_fixture.spice"
OSC_DECK  = ROOT / "benches" / "osc.sp"
KIT       = "ihp-sg13g2"
KIT_CELLS = Path(KIT) / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

FIGURE     = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SIM_ERROR  = re.compile(r"^\s*error\b|^\s*meas\b.*\bfailed|timestep too small|"
                        r"simulation\(s\) aborted", re.IGNORECASE)


class TrimError(Exception):
    pass


# ----------------------------------------------------------------------------
# Trim law
# ----------------------------------------------------------------------------

def trim_code(freq_mid_mhz):
    # f(c) = f8 * 27 / (35 - c), solved for f(c) = 2.00 MHz
    if not math.isfinite(freq_mid_mhz) or freq_mid_mhz <= 0:
        raise TrimError(f"mid-code frequency {freq_mid_mhz} MHz is not usable")
    exact = SEGMENTS - (SEGMENTS - MID_CODE) * freq_mid_mhz / TARGET_MHZ
    return min(CODE_MAX, max(CODE_MIN, math.floor(exact + 0.5)))


def predicted_mhz(freq_mid_mhz, code):
    return freq_mid_mhz * (SEGMENTS - MID_CODE) / (SEGMENTS - code)


def trim_params(code):
    if not CODE_MIN <= code <= CODE_MAX:
        raise TrimError(f"trim code {code} is outside {CODE_MIN}..{CODE_MAX}")
    bits = " ".join(f"trim{bit}={(code >> bit) & 1}" for bit in (3, 2, 1, 0))
    return f".param {bits}"


def drift_pct(freq_by_temp):
    if TRIM_TEMP not in freq_by_temp:
        raise TrimError(f"no {TRIM_TEMP} C point to refer the drift to")
    values = list(freq_by_temp.values())
    if any(not math.isfinite(f) or f <= 0 for f in values):
        raise TrimError(f"drift over unusable frequencies {values}")
    return 100 * (max(values) - min(values)) / freq_by_temp[TRIM_TEMP]


# ----------------------------------------------------------------------------
# Deck parts
# ----------------------------------------------------------------------------

def corner_lines(header_text):
    temp_found = vdd_found = False
    kept = []
    for line in header_text.splitlines():
        if re.match(r"^\s*\.temp\b", line, re.IGNORECASE):
            temp_found = True
            continue
        if re.match(r"^\s*\.param\b", line, re.IGNORECASE):
            stripped = re.sub(r"\bvdd\s*=\s*\S+", "", line, flags=re.IGNORECASE)
            if stripped != line:
                vdd_found = True
                if not stripped.split()[1:]:
                    continue
                line = stripped
        kept.append(line)
    if not (temp_found and vdd_found):
        raise TrimError("header lacks its .temp or .param vdd line")
    return kept


def measure_part(osc_text):
    lines = osc_text.splitlines()
    for index, line in enumerate(lines):
        if re.match(r"^\s*\.tran\b", line, re.IGNORECASE):
            return lines[index:]
    raise TrimError(f"no .tran line in {OSC_DECK}")


def subckt_names(text):
    return {m.group(1).lower()
            for m in re.finditer(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)}


def instantiated(text):
    """Subcircuit names of the X instances in a netlist text."""
    used = set()
    for line in text.splitlines():
        words = [w for w in line.split() if "=" not in w]
        if len(words) > 2 and words[0][0] in "xX":
            used.add(words[-1].lower())
    return used


def kit_cells(instance_texts, netlist_text, kit_text):
    # The listed netlist holds only the macro, so the kit's logic cells that
    # the fixture instantiates are copied from the kit library.
    used = {name for text in instance_texts for name in instantiated(text)
            if name.startswith("sg13g2_")}
    wanted = used - subckt_names(netlist_text)

    blocks = {}
    current = None
    for line in kit_text.splitlines():
        start = re.match(r"^\s*\.subckt\s+(\S+)", line, re.IGNORECASE)
        if start:
            current = start.group(1).lower()
            blocks[current] = []
        if current is not None:
            blocks[current].append(line)
            if re.match(r"^\s*\.ends\b", line, re.IGNORECASE):
                current = None

    missing = sorted(wanted - blocks.keys())
    if missing:
        raise TrimError(f"kit cells {missing} are not in {KIT_CELLS}")
    return [line for name in sorted(wanted) for line in blocks[name]]


def write_deck(corner, netlist, cells, measures, code, vdd, temp):
    lines = [f"* trim: code {code}, {vdd} V, {temp} C"]
    lines += corner
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    lines += [f".include {netlist}"]
    lines += cells
    lines += [trim_params(code)]
    lines += [f".include {FIXTURE}"]
    lines += measures
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Simulator output
# ----------------------------------------------------------------------------

def figures(log_text):
    found = {}
    for line in log_text.splitlines():
        m = FIGURE.match(line)
        if m:
            found.setdefault(m.group(1), []).append(m.group(2))
    return found


def single_value(found, name, label):
    values = found.get(name, [])
    if len(values) != 1:
        raise TrimError(f"{label}: {len(values)} lines of {name}, expected one")
    try:
        return float(values[0])
    except ValueError:
        raise TrimError(f"{label}: {name} = {values[0]} is not a number") from None


def read_frequency(log_text, label):
    found = figures(log_text)
    errors = [line.strip() for line in log_text.splitlines() if SIM_ERROR.search(line)]

    if "oscillates" in found and single_value(found, "oscillates", label) == 0:
        raise TrimError(f"{label}: did not oscillate (oscillates = 0)")
    if errors:
        raise TrimError(f"{label}: simulator error: {errors[0]}")
    if single_value(found, "oscillates", label) != 1:
        raise TrimError(f"{label}: oscillates is neither 0 nor 1")

    freq = single_value(found, "freq_mhz", label)
    if not math.isfinite(freq) or freq <= 0:
        raise TrimError(f"{label}: freq_mhz = {freq} is not a frequency")
    return freq


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

class Bench:

    def __init__(self, environ):
        missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                               "SPICE_USERINIT_DIR", "PDK_ROOT") if not environ.get(k)]
        if missing:
            raise TrimError(f"environment lacks {', '.join(missing)}")

        self.work    = Path(environ["SIGNOFF_DIR"])
        self.corner  = environ.get("SIGNOFF_CORNER", "corner")
        netlist      = Path(environ["SIGNOFF_NETLIST"]).resolve()
        kit_library  = Path(environ["PDK_ROOT"]) / KIT_CELLS

        self.ngspice = shutil.which("ngspice", path=environ.get("PATH", os.defpath))
        if self.ngspice is None:
            raise TrimError("ngspice is not on PATH")
        self.env = dict(environ, PDK=KIT)

        try:
            header_text  = Path(environ["SIGNOFF_HEADER"]).read_text()
            netlist_text = netlist.read_text()
            osc_text     = OSC_DECK.read_text()
            kit_text     = kit_library.read_text()
            instances    = [FIXTURE.read_text()]
        except OSError as error:
            raise TrimError(f"cannot read {error.filename}: {error.strerror}") from None

        # The macro must come from the netlist that signoff supplies, which
        # is the extracted layout once it is drawn.
        if MACRO not in subckt_names(netlist_text):
            raise TrimError(f"{netlist} has no .subckt {MACRO}")

        self.header   = corner_lines(header_text)
        self.measures = measure_part(osc_text)
        self.cells    = kit_cells(instances, netlist_text, kit_text)
        self.netlist  = netlist

    def frequency(self, code, vdd, temp):
        label = f"{self.corner} code {code} at {vdd} V, {temp} C"
        folder = self.work / f"code{code:02d}_{vdd:.2f}V_{temp}C"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(write_deck(self.header, self.netlist, self.cells,
                                                   self.measures, code, vdd, temp))

        return read_frequency(run_ngspice(self.ngspice, folder, self.env, label), label)


def run_logged(arguments, cwd, env, log_path, label, timeout):
    # stdout and stderr go to log_path; a time-out or a non-zero exit raises
    try:
        with open(log_path, "w") as handle:
            done = subprocess.run(arguments, cwd=cwd, env=env, stdout=handle,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                  timeout=timeout)
    except subprocess.TimeoutExpired:
        raise TrimError(f"{label}: no result within {timeout} s, see {log_path}") from None

    if done.returncode != 0:
        raise TrimError(f"{label}: {Path(arguments[0]).name} exited with {done.returncode}, "
                        f"see {log_path}")
    return Path(log_path).read_text(errors="replace")


def run_ngspice(ngspice, folder, env, label, deck="deck.sp", log="run.log",
                timeout=RUN_TIMEOUT_S):
    return run_logged([ngspice, "-b", deck], folder, env, Path(folder) / log, label, timeout)


def emit(line):
    print(line, flush=True)


# ----------------------------------------------------------------------------
# Corner flow
# ----------------------------------------------------------------------------

def run(environ):
    bench = Bench(environ)

    freq_mid = bench.frequency(MID_CODE, TRIM_VDD, TRIM_TEMP)
    code = trim_code(freq_mid)
    emit(f"freq_mid_mhz = {freq_mid:.6f}")
    emit(f"trim_code = {code}")
    emit(f"# code {code} predicts {predicted_mhz(freq_mid, code):.4f} MHz")

    # The check run is the sweep point at 1.2 V and 27 C: the same deck, run once.
    points = [(vdd, temp) for vdd in SWEEP_VDDS for temp in SWEEP_TEMPS]
    results, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=MAX_JOBS) as pool:
        jobs = {pool.submit(bench.frequency, code, vdd, temp): (vdd, temp) for vdd, temp in points}
        for job in concurrent.futures.as_completed(jobs):
            try:
                results[jobs[job]] = job.result()
            except TrimError as error:
                failures.append(str(error))

    if (TRIM_VDD, TRIM_TEMP) in results:
        emit(f"freq_check_mhz = {results[(TRIM_VDD, TRIM_TEMP)]:.6f}")
    for vdd, temp in points:
        if (vdd, temp) in results:
            emit(f"# {vdd:.2f} V, {temp} C")
            emit(f"freq_mhz = {results[(vdd, temp)]:.6f}")
    for vdd in SWEEP_VDDS:
        by_temp = {temp: results[(vdd, temp)] for temp in SWEEP_TEMPS if (vdd, temp) in results}
        if len(by_temp) == len(SWEEP_TEMPS):
            emit(f"# drift at {vdd:.2f} V")
            emit(f"drift_pct = {drift_pct(by_temp):.4f}")

    if failures:
        raise TrimError("; ".join(sorted(failures)))


def main(environ=None):
    try:
        run(os.environ if environ is None else environ)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
