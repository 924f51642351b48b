# ============================================================================
# runner.py : ngspice runs of the parameter decks
# ============================================================================

import importlib.util
import math
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

RUN_TIMEOUT_S = 1800
MAX_JOBS      = 3

# Every ngspice process of the command holds one slot, whatever thread
# started it.
SLOTS = threading.BoundedSemaphore(MAX_JOBS)


# tools/trim.py is a script, not a package, so it is loaded by path. It
# writes no bytecode into the tree.
def _load_trim():
    spec = importlib.util.spec_from_file_location("tick_trim", ROOT / "tools" / "trim.py")
    module = importlib.util.module_from_spec(spec)
    saved, sys.dont_write_bytecode = sys.dont_write_bytecode, True
    try:
        spec.loader.exec_module(module)
    finally:
        sys.dont_write_bytecode = saved
    return module


trim = _load_trim()


class RunError(Exception):
    pass


# ----------------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------------

def deck_text(title, setup, code, vdd, temp, lines, tail):
    """setup is a trim.Bench, which holds the corner, netlist and kit cells."""
    text = [f"* model: {title}, code {code}, {vdd} V, {temp} C"]
    text += setup.header
    text += [f".temp {temp}", f".param vdd={vdd}"]
    text += [f".include {setup.netlist}"]
    text += setup.cells
    text += [trim.trim_params(code)]
    text += [f".include {trim.FIXTURE}"]
    text += lines
    text += tail
    return "\n".join(text) + "\n"


# ----------------------------------------------------------------------------
# Log figures
# ----------------------------------------------------------------------------

def read_figures(log_text, names, label):
    """Every named figure once, finite; any simulator error refuses the run."""
    errors = [line.strip() for line in log_text.splitlines() if trim.SIM_ERROR.search(line)]
    if errors:
        raise RunError(f"{label}: simulator error: {errors[0]}")
    found = trim.figures(log_text)
    values = {}
    for name in names:
        try:
            value = trim.single_value(found, name, label)
        except trim.TrimError as error:
            raise RunError(str(error)) from None
        if not math.isfinite(value):
            raise RunError(f"{label}: {name} = {value} is not finite")
        values[name] = value
    return values


def run_deck(setup, folder, text, names, label, reader=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    try:
        with SLOTS:
            log_text = trim.run_ngspice(setup.ngspice, folder, setup.env, label,
                                        timeout=RUN_TIMEOUT_S)
    except trim.TrimError as error:
        raise RunError(str(error)) from None
    if reader is not None:
        return reader(log_text, label)
    return read_figures(log_text, names, label)
