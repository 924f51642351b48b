# ============================================================================
# first_pulse.py : first CLK pulse after power-up at several trim codes
# ============================================================================

import concurrent.futures
import os
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Codes, schedule and limits
# ----------------------------------------------------------------------------

MID_CODE = 8

# The codes that the trim bench and the model bench gave each process corner
# on the layout with the short comparator wires (design notes, note 36).
# Both benches agree at every corner.
OWN_CODES = {
    "tt":   (8,),
    "slow": (13,),
    "fast": (2,),
}

# Mismatch samples run the same code at slow and fast, where the review of
# the clean-edge release found the shortest pulse and the widest spread.
MISMATCH_CODES = {
    "slow": (13,),
    "fast": (2,),
}

RAMP_S        = 1e-6
RELEASE_S     = 1.2e-6
EDGE_S        = 2e-9
STOP_S        = 2.9e-6
MAX_JOBS      = 3

# The period is the one between OSC rises 2 and 3 after release, which came
# within 0.2 % of the mean of rises 2 to 4 at slow. Rise 3 lands at about
# 2.66 us at slow mid-code, and each 0.1 us after release costs about 4 s of
# ngspice time.
PERIOD_RISES  = (2, 3)
RUN_TIMEOUT_S = 1800

COUNTER = ROOT / "build" / "logic" / "tick_ready.spice"
MACRO   = "tick_osc"


class PulseError(Exception):
    pass


# The model's runner loads tools/trim.py, a script, by path, and the same
# module serves here.
sys.path.insert(0, str(ROOT))
from model import runner  # noqa: E402
from model.runner import trim  # noqa: E402


def codes_for(corner, mismatch=False):
    table = MISMATCH_CODES if mismatch else OWN_CODES
    if corner not in table:
        raise PulseError(f"no trim code is known for corner {corner}"
                         + (" with mismatch" if mismatch else ""))
    if mismatch:
        return table[corner]
    return tuple(dict.fromkeys((MID_CODE,) + table[corner]))


def has_mismatch(header_lines):
    """A sample's header loads the kit's mismatch libraries."""
    libraries = [line for line in header_lines if line.lower().startswith(".lib")]
    if not libraries:
        raise PulseError("header loads no model library")
    return any(line.rstrip().lower().endswith("_mismatch") for line in libraries)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# The supply ramps over 1 us with rst_n low and pd low, so the counter
# parks the macro as soon as it can, and rst_n is released once VDD is in
# range. The first CLK pulse is the first OSC high phase after the macro's
# start-up window.
BENCH = """\
VDD   VDD   0    PWL(0 0 {ramp} {{vdd}})
VREFS VREFS 0    0.6
RREF  VREFS VREF 10k
CREF  VREF  0    1p

VT0   TRIM0 0    {{trim0*vdd}}
VT1   TRIM1 0    {{trim1*vdd}}
VT2   TRIM2 0    {{trim2*vdd}}
VT3   TRIM3 0    {{trim3*vdd}}

VRSTS RSTS  0    PWL(0 0 {release} 0 {release_end} {{vdd}})
XRST1 RSTB  RSTS VDD 0 sg13g2_inv_1
XRST2 RST_N RSTB VDD 0 sg13g2_inv_1
VPD   PD    0    0

XDUT  VDD 0 VREF OSC_PD TRIM0 TRIM1 TRIM2 TRIM3 OSC tick_osc
XCNT  OSC PD RST_N CLK CLK_OK OSC_PD VDD 0 tick_ready
XLC1  CLKN1 CLK    VDD 0 sg13g2_inv_1
XLC2  CLKN2 CLK    VDD 0 sg13g2_inv_1
XLK1  OKN   CLK_OK VDD 0 sg13g2_inv_1

* Same solver settings as the wake bench, whose counter stops the default
* ones with timestep too small at a comparator trip.
.option reltol=1e-5 chgtol=1e-15

.tran 5n {stop}

.control
run
meas tran supply avg v(vdd) from={settled} to={stop}
let half = supply/2
meas tran released when v(rst_n)=$&half rise=1
meas tran clk_rise when v(clk)=$&half rise=1 from=$&released
meas tran clk_fall when v(clk)=$&half fall=1 from=$&clk_rise
meas tran osc_early when v(osc)=$&half rise={early} from=$&released
meas tran osc_late when v(osc)=$&half rise={late} from=$&released
let period = (osc_late - osc_early)/{span}
let first_edge_ns = (clk_rise - released)*1e9
let pulse_pct = 100*(clk_fall - clk_rise)/period
let period_ns = period*1e9
print first_edge_ns pulse_pct period_ns
.endc
"""


def deck_text(setup, code):
    early, late = PERIOD_RISES
    bench = BENCH.format(ramp=RAMP_S, release=RELEASE_S, release_end=RELEASE_S + EDGE_S,
                         stop=STOP_S, settled=RELEASE_S, early=early, late=late, span=late - early)
    lines = [f"* first_pulse: code {code}"]
    lines += setup.header
    lines += [f".include {setup.netlist}"]
    lines += setup.cells
    lines += [f".include {COUNTER}"]
    lines += [trim.trim_params(code)]
    lines += [bench]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Simulator output
# ----------------------------------------------------------------------------

def read_pulse(log_text, label):
    try:
        values = runner.read_figures(log_text, ("first_edge_ns", "pulse_pct", "period_ns"),
                                     label)
    except runner.RunError as error:
        raise PulseError(str(error)) from None
    if values["period_ns"] <= 0 or values["first_edge_ns"] <= 0:
        raise PulseError(f"{label}: period {values['period_ns']} ns and first edge "
                         f"{values['first_edge_ns']} ns must both be positive")
    if not 0 < values["pulse_pct"] < 100:
        raise PulseError(f"{label}: first pulse of {values['pulse_pct']} % of the period")
    return values


def worst(results, codes):
    """Shortest first pulse and latest first edge over the given codes."""
    missing = [code for code in codes if code not in results]
    if missing:
        raise PulseError(f"no result at codes {missing}")
    return (min(results[code]["pulse_pct"] for code in codes),
            max(results[code]["first_edge_ns"] for code in codes))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

class Setup:

    def __init__(self, environ):
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                   "PDK_ROOT") if not environ.get(key)]
        if missing:
            raise PulseError(f"environment lacks {', '.join(missing)}")
        self.work   = Path(environ["SIGNOFF_DIR"])
        self.corner = environ.get("SIGNOFF_CORNER", "")
        self.netlist = Path(environ["SIGNOFF_NETLIST"]).resolve()

        self.ngspice = shutil.which("ngspice", path=environ.get("PATH", os.defpath))
        if self.ngspice is None:
            raise PulseError("ngspice is not on PATH")
        self.env = dict(environ, PDK=trim.KIT)

        try:
            self.header  = Path(environ["SIGNOFF_HEADER"]).read_text().splitlines()
            netlist_text = self.netlist.read_text()
            counter_text = COUNTER.read_text()
            kit_text     = (Path(environ["PDK_ROOT"]) / trim.KIT_CELLS).read_text()
        except OSError as error:
            raise PulseError(f"cannot read {error.filename}: {error.strerror}") from None

        if MACRO not in trim.subckt_names(netlist_text):
            raise PulseError(f"{self.netlist} has no .subckt {MACRO}")
        try:
            self.cells = trim.kit_cells([counter_text, BENCH], netlist_text, kit_text)
        except trim.TrimError as error:
            raise PulseError(str(error)) from None

    def run(self, code):
        label = f"{self.corner} code {code}"
        folder = self.work / f"code{code:02d}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(deck_text(self, code))
        try:
            log_text = trim.run_ngspice(self.ngspice, folder, self.env, label,
                                        timeout=RUN_TIMEOUT_S)
        except trim.TrimError as error:
            raise PulseError(str(error)) from None
        return read_pulse(log_text, label)


def run(environ):
    setup = Setup(environ)
    mismatch = has_mismatch(setup.header)
    codes = codes_for(setup.corner, mismatch)

    results, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=MAX_JOBS) as pool:
        jobs = {pool.submit(setup.run, code): code for code in codes}
        for job in concurrent.futures.as_completed(jobs):
            try:
                results[jobs[job]] = job.result()
            except PulseError as error:
                failures.append(str(error))
    if failures:
        raise PulseError("; ".join(sorted(failures)))

    for code in codes:
        values = results[code]
        trim.emit(f"# code {code:04b}: first edge {values['first_edge_ns']:.2f} ns, "
                  f"pulse {values['pulse_pct']:.3f} %, period {values['period_ns']:.3f} ns")

    # A mismatch sample prints only the worst over its codes.
    pulse, edge = worst(results, codes)
    if not mismatch:
        trim.emit(f"mid_pulse_pct = {worst(results, (MID_CODE,))[0]:.4f}")
        trim.emit(f"own_pulse_pct = {worst(results, OWN_CODES[setup.corner])[0]:.4f}")
    trim.emit(f"pulse_pct = {pulse:.4f}")
    trim.emit(f"first_edge_ns = {edge:.3f}")


def main(environ=None):
    try:
        run(os.environ if environ is None else environ)
    except PulseError as error:
        print(f"first_pulse: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
