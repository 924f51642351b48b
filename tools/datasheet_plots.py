# ============================================================================
# datasheet_plots.py : datasheet plots from a sign-off run
# ============================================================================

# Generator of doc/img/freq_temp.png, wake.png and trim.png, which are
# committed beside it.

import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.lines import Line2D

# The bench scripts beside this file are imported without writing bytecode
# into the tree.
sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(1, str(Path(__file__).resolve().parent.parent))
import trim
import wake_measure
from model import predict
from model.parameters import ParameterError, load

# ----------------------------------------------------------------------------
# Run layout, limits and picture size
# ----------------------------------------------------------------------------

ROOT          = Path(__file__).resolve().parent.parent
CORNERS       = ("tt", "slow", "fast")
WAKE_BENCH    = "wake_long"
WAKE_CORNER   = "tt"
LIMITS_MHZ    = (1.80, 2.20)
GRID_TEMPS    = tuple(range(-40, 126, 5))
WAKE_BEFORE_S = 0.5e-6
WAKE_AFTER_S  = 4.0e-6
FIGURE_IN     = (8.0, 5.0)
DPI           = 100
FONT_PT       = 9

TRIM_RECORD   = "model_trim.csv"
TRIM_COLUMNS  = ("corner", "code", "freq_mhz")
PARAMETERS    = "model_parameters_{corner}_{vdd:.2f}V.json"

CORNER_COLOURS = {"tt": "tab:green", "slow": "tab:blue", "fast": "tab:red"}
SUPPLY_COLOURS = {1.08: "tab:blue", 1.2: "tab:green", 1.32: "tab:red"}

POINT_FOLDER = re.compile(r"^(?:([a-z]+)_)?code(\d{2})_(\d+\.\d{2})V_(-?\d+)C$")
EXTRACTED    = re.compile(r"^\*.*\bextracted\b", re.IGNORECASE)
SUBCKT       = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)


class PlotError(Exception):
    pass


# ----------------------------------------------------------------------------
# Names and sources
# ----------------------------------------------------------------------------

def shown_path(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def point_of(name):
    """(kind, code, vdd, temp) of a run folder such as code08_1.20V_27C or
    osc_code01_1.32V_125C; kind is '' without a prefix."""
    match = POINT_FOLDER.match(name)
    if not match:
        raise PlotError(f"run folder name {name} is not KIND_codeNN_V.VVV_TC")
    kind, code, vdd, temp = match.groups()
    return kind or "", int(code), float(vdd), int(temp)


def describe(keys):
    return ", ".join(f"code {code} {vdd:.2f} V {temp} C" for code, vdd, temp in keys)


def netlist_source(folder):
    """'extracted layout' or 'schematic', from the tick_osc that the bench
    simulated (its cells.spice)."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise PlotError(f"{path}: no such file, so the netlist of the run is unknown")
    previous = ""
    for line in path.read_text(errors="replace").splitlines():
        match = SUBCKT.match(line)
        if match and match.group(1).lower() == trim.MACRO:
            return "extracted layout" if EXTRACTED.match(previous) else "schematic"
        if line.strip():
            previous = line
    raise PlotError(f"{path} has no .subckt {trim.MACRO}")


def one_source(sources, what):
    found = sorted(set(sources))
    if len(found) != 1:
        raise PlotError(f"{what} mix netlists ({', '.join(found)})")
    return found[0]


def command_figures(folder, names):
    path = Path(folder) / "command.log"
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    found = trim.figures(path.read_text(errors="replace"))
    try:
        return {name: trim.single_value(found, name, str(path)) for name in names}
    except trim.TrimError as error:
        raise PlotError(str(error)) from None


def run_frequency(folder):
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    try:
        return trim.read_frequency(path.read_text(errors="replace"), str(path))
    except trim.TrimError as error:
        raise PlotError(str(error)) from None


def whole_code(value, path):
    if not (math.isfinite(value) and value.is_integer()
            and trim.CODE_MIN <= value <= trim.CODE_MAX):
        raise PlotError(f"{path}: trim_code = {value} is not a trim code")
    return int(value)


# ----------------------------------------------------------------------------
# Trim bench runs
# ----------------------------------------------------------------------------

class TrimCorner:
    """One corner of the trim bench: the mid-code run and the sweep at the
    corner's trim code, in MHz."""

    def __init__(self, run, corner):
        folder = Path(run) / "spec" / "trim" / corner
        if not folder.is_dir():
            raise PlotError(f"{folder}: no trim bench run at {corner}")
        self.corner = corner
        self.source = netlist_source(folder)

        printed = command_figures(folder, ("trim_code", "freq_mid_mhz"))
        self.code = whole_code(printed["trim_code"], folder / "command.log")

        runs = {}
        for entry in sorted(folder.iterdir()):
            if not (entry.is_dir() and entry.name.startswith("code")):
                continue
            _kind, code, vdd, temp = point_of(entry.name)
            runs[(code, vdd, temp)] = run_frequency(entry)

        mid_key = (trim.MID_CODE, trim.TRIM_VDD, trim.TRIM_TEMP)
        if mid_key not in runs:
            raise PlotError(f"{folder}: no mid-code run code{trim.MID_CODE:02d}_"
                            f"{trim.TRIM_VDD:.2f}V_{trim.TRIM_TEMP}C")
        self.freq_mid = runs[mid_key]
        if abs(self.freq_mid - printed["freq_mid_mhz"]) > 1e-5:
            raise PlotError(f"{folder}: mid-code run gives {self.freq_mid} MHz, "
                            f"command.log prints {printed['freq_mid_mhz']}")

        wanted = {(self.code, vdd, temp) for vdd in trim.SWEEP_VDDS for temp in trim.SWEEP_TEMPS}
        missing = sorted(wanted - runs.keys())
        extra = sorted(runs.keys() - wanted - {mid_key})
        if missing:
            raise PlotError(f"{folder}: no sweep run at {describe(missing)}")
        if extra:
            raise PlotError(f"{folder}: runs outside the sweep at code {self.code}: "
                            f"{describe(extra)}")
        self.points = {(vdd, temp): runs[(code, vdd, temp)] for code, vdd, temp in sorted(wanted)}

    def at_supply(self, vdd):
        temps = sorted(temp for supply, temp in self.points if supply == vdd)
        return temps, [self.points[(vdd, temp)] for temp in temps]

    @property
    def freq_check(self):
        return self.points[(trim.TRIM_VDD, trim.TRIM_TEMP)]


def trim_corners(run):
    return {corner: TrimCorner(run, corner) for corner in CORNERS}


# ----------------------------------------------------------------------------
# Model bench runs
# ----------------------------------------------------------------------------

class ModelCorner:
    """The model bench's transistor run at one corner, at the corner's own
    supply and temperature."""

    def __init__(self, run, corner):
        folder = Path(run) / "spec" / "model" / corner
        if not folder.is_dir():
            raise PlotError(f"{folder}: no model bench run at {corner}")
        self.corner = corner
        self.source = netlist_source(folder)

        printed = command_figures(folder, ("trim_code", "freq_transistor_mhz"))
        self.code = whole_code(printed["trim_code"], folder / "command.log")
        self.freq = printed["freq_transistor_mhz"]
        if not (math.isfinite(self.freq) and self.freq > 0):
            raise PlotError(f"{folder}: freq_transistor_mhz = {self.freq} is not a frequency")

        osc = [point_of(entry.name) for entry in sorted(folder.iterdir())
               if entry.is_dir() and entry.name.startswith("osc_")]
        if len(osc) != 1:
            raise PlotError(f"{folder}: {len(osc)} transistor runs (osc_...), expected one")
        _kind, code, self.vdd, self.temp = osc[0]
        if code != self.code:
            raise PlotError(f"{folder}: transistor run at code {code}, trim_code = {self.code}")


def model_corners(run):
    """None when the run holds no model bench, else every corner."""
    if not (Path(run) / "spec" / "model").is_dir():
        return None
    return {corner: ModelCorner(run, corner) for corner in CORNERS}


# ----------------------------------------------------------------------------
# Model records
# ----------------------------------------------------------------------------

def read_record(path, columns):
    """Rows of a generated CSV record as dicts; corner stays text, the
    other columns are numbers."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    comments = 0
    while comments < len(lines) and lines[comments].startswith("#"):
        comments += 1
    if comments == 0:
        raise PlotError(f"{path}: no comment lines ahead of the header")
    if comments == len(lines):
        raise PlotError(f"{path}: no header line")

    reader = csv.reader(lines[comments:])
    header = [name.strip() for name in next(reader)]
    missing = [name for name in columns if name not in header]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)}")

    rows = []
    for number, fields in enumerate(reader, start=comments + 2):
        if not fields:
            continue
        if len(fields) != len(header):
            raise PlotError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        row = {}
        for name in columns:
            text = fields[header.index(name)].strip()
            if name == "corner":
                row[name] = text
                continue
            try:
                row[name] = float(text)
            except ValueError:
                raise PlotError(f"{path}:{number}: {name} = {text!r} is not a number") from None
            if not math.isfinite(row[name]):
                raise PlotError(f"{path}:{number}: {name} = {text} is not finite")
        rows.append(row)
    if not rows:
        raise PlotError(f"{path}: no rows")
    return rows


def model_trim(path):
    """{corner: [MHz at code 0 .. 15]}, at 1.2 V and 27 C."""
    table = {}
    for row in read_record(path, TRIM_COLUMNS):
        key = (row["corner"], row["code"])
        if key in table:
            raise PlotError(f"{path}: two rows for {row['corner']} code {row['code']:g}")
        table[key] = row["freq_mhz"]

    codes = range(trim.CODE_MIN, trim.CODE_MAX + 1)
    result = {}
    for corner in CORNERS:
        missing = [code for code in codes if (corner, code) not in table]
        if missing:
            raise PlotError(f"{path}: {corner} lacks code {', '.join(map(str, missing))}")
        result[corner] = [table[(corner, code)] for code in codes]
    return result


def model_curves(records, corner, code, supplies, temps=GRID_TEMPS):
    """{vdd: (temps, MHz)} of the model at code, from the records' parameter
    set of each supply."""
    curves = {}
    for vdd in supplies:
        path = Path(records) / PARAMETERS.format(corner=corner, vdd=vdd)
        try:
            parameters = load(path)
            if parameters.corner != corner or abs(parameters.vdd - vdd) > 1e-6:
                raise PlotError(f"{path}: holds {parameters.corner} at {parameters.vdd} V")
            freqs = [predict.frequency(parameters, code, temp) / 1e6 for temp in temps]
        except (ParameterError, ValueError, ZeroDivisionError) as error:
            raise PlotError(f"{path}: {error}") from None
        curves[vdd] = (list(temps), freqs)
    return curves


# ----------------------------------------------------------------------------
# Wake bench data
# ----------------------------------------------------------------------------

class WakeTrace:
    """The release of pd in the long-sleep wake deck and the traces around it."""

    def __init__(self, run, corner=WAKE_CORNER):
        folder = Path(run) / "spec" / WAKE_BENCH / corner
        path = folder / wake_measure.DATA_NAME
        try:
            data = wake_measure.read_data(path)
        except wake_measure.WakeError as error:
            raise PlotError(str(error)) from None
        self.corner = corner
        self.source = netlist_source(folder)

        time = data["time"]
        vdd = float(data["v(vdd)"][-1])
        if not vdd > 0.5:
            raise PlotError(f"{path}: supply at the end of the run is {vdd:.3f} V")
        level = vdd / 2

        found = wake_measure.releases(data, level)
        if not found or found[-1][1] != "pd":
            raise PlotError(f"{path}: the last release in the run is not a release of pd")
        self.release = found[-1][0]
        start, stop = self.release - WAKE_BEFORE_S, self.release + WAKE_AFTER_S
        if time[0] > start or time[-1] < stop:
            raise PlotError(f"{path}: data from {1e6 * time[0]:.3f} to {1e6 * time[-1]:.3f} us "
                            f"do not cover {1e6 * start:.3f} to {1e6 * stop:.3f} us")

        inside = (time >= start) & (time <= stop)
        self.time_us = 1e6 * (time[inside] - self.release)
        self.traces = {name: data[name][inside]
                       for name in ("v(pd)", "v(osc_pd)", "v(osc)", "v(clk)", "v(clk_ok)")}

        clk = wake_measure.crossings(time, data["v(clk)"], level, True)
        clk_ok = wake_measure.crossings(time, data["v(clk_ok)"], level, True)
        self.first_edge = wake_measure.first_after(clk, self.release, stop)
        self.clk_ok = wake_measure.first_after(clk_ok, self.release, stop)


# ----------------------------------------------------------------------------
# Pictures
# ----------------------------------------------------------------------------

def new_figure(rows=1, columns=1, **options):
    plt.rcParams.update({"font.size": FONT_PT, "axes.titlesize": FONT_PT,
                         "figure.titlesize": FONT_PT + 1, "legend.fontsize": FONT_PT - 1})
    return plt.subplots(rows, columns, figsize=FIGURE_IN, dpi=DPI, **options)


def save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    return path


def limit_lines(axes):
    for limit in LIMITS_MHZ:
        axes.axhline(limit, color="black", linestyle="--", linewidth=1)


def frequency_range(values):
    low = min(min(values), LIMITS_MHZ[0])
    high = max(max(values), LIMITS_MHZ[1])
    margin = 0.05 * (high - low)
    return low - margin, high + margin


def plot_freq_temp(trims, records, run_name, records_name, path):
    source = one_source([t.source for t in trims.values()], "trim runs")
    figure, panels = new_figure(1, len(CORNERS), sharey=True)
    values = []
    for axes, corner in zip(panels, CORNERS):
        measured = trims[corner]
        curves = model_curves(records, corner, measured.code, trim.SWEEP_VDDS)
        for vdd in trim.SWEEP_VDDS:
            colour = SUPPLY_COLOURS[vdd]
            temps, freqs = curves[vdd]
            axes.plot(temps, freqs, color=colour, linewidth=1.2)
            temps, freqs = measured.at_supply(vdd)
            axes.plot(temps, freqs, color=colour, marker="o", linestyle="none", markersize=4)
            values += freqs + curves[vdd][1]
        limit_lines(axes)
        axes.set_title(f"{corner}, code {measured.code}")
        axes.set_xlabel("temperature (C)")
        axes.set_xticks(trim.SWEEP_TEMPS)
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("frequency (MHz)")
    panels[0].set_ylim(*frequency_range(values))

    handles = [Line2D([], [], color=SUPPLY_COLOURS[vdd], marker="o", markersize=4,
                      label=f"{vdd:.2f} V") for vdd in trim.SWEEP_VDDS]
    handles += [Line2D([], [], color="grey", linewidth=1.2, label="model at the same code"),
                Line2D([], [], color="grey", marker="o", linestyle="none", markersize=4,
                       label=f"transistors, {source}"),
                Line2D([], [], color="black", linestyle="--", linewidth=1,
                       label=f"limits {LIMITS_MHZ[0]:.2f} and {LIMITS_MHZ[1]:.2f} MHz")]
    figure.legend(handles=handles, loc="lower center", ncol=3, frameon=False)
    figure.suptitle(f"Trimmed frequency against temperature\n"
                    f"run {run_name} ({source}), model {records_name}")
    figure.tight_layout(rect=(0, 0.12, 1, 1))
    return save(figure, path)


def plot_trim(trims, models, table, run_name, records_name, path):
    sources = [t.source for t in trims.values()]
    if models is not None:
        sources += [m.source for m in models.values()]
    source = one_source(sources, "trim and model bench runs")

    figure, axes = new_figure()
    codes = list(range(trim.CODE_MIN, trim.CODE_MAX + 1))
    values = []
    for corner in CORNERS:
        colour = CORNER_COLOURS[corner]
        measured = trims[corner]
        axes.plot(codes, table[corner], color=colour, linewidth=1.2, marker=".", markersize=4)
        axes.plot([trim.MID_CODE], [measured.freq_mid], color=colour, marker="o",
                  markerfacecolor="white", linestyle="none", markersize=7)
        axes.plot([measured.code], [measured.freq_check], color=colour, marker="o",
                  linestyle="none", markersize=7)
        values += table[corner] + [measured.freq_mid, measured.freq_check]
        if models is not None:
            model = models[corner]
            axes.plot([model.code], [model.freq], color=colour, marker="D",
                      linestyle="none", markersize=6)
            values.append(model.freq)
    axes.axhline(trim.TARGET_MHZ, color="black", linestyle="--", linewidth=1)

    handles = [Line2D([], [], color=CORNER_COLOURS[c], linewidth=1.2, label=f"{c}, model")
               for c in CORNERS]
    handles += [Line2D([], [], color="grey", marker="o", markerfacecolor="white",
                       linestyle="none", markersize=7, label="transistors, mid-code"),
                Line2D([], [], color="grey", marker="o", linestyle="none", markersize=7,
                       label="transistors, trim code")]
    if models is not None:
        for model in models.values():
            handles.append(Line2D([], [], color=CORNER_COLOURS[model.corner], marker="D",
                                  linestyle="none", markersize=6,
                                  label=f"model bench {model.corner}, {model.vdd:.2f} V, "
                                        f"{model.temp} C"))
    else:
        handles.append(Line2D([], [], linestyle="none", label="no model bench run in this run"))
    handles.append(Line2D([], [], color="black", linestyle="--", linewidth=1,
                          label=f"target {trim.TARGET_MHZ:.2f} MHz"))
    figure.legend(handles=handles, loc="lower center", ncol=3, frameon=False)

    low, high = min(values), max(values)
    axes.set_ylim(low - 0.05 * (high - low), high + 0.05 * (high - low))
    axes.set_xticks(codes)
    axes.set_xlabel("trim code")
    axes.set_ylabel("frequency (MHz)")
    axes.grid(alpha=0.3)
    figure.suptitle(f"Frequency against trim code at {trim.TRIM_VDD:.1f} V and {trim.TRIM_TEMP} C\n"
                    f"run {run_name} ({source}), model {records_name}")
    figure.tight_layout(rect=(0, 0.17, 1, 1))
    return save(figure, path)


def plot_wake(wake, run_name, path):
    names = (("v(pd)", "PD"), ("v(osc_pd)", "osc_pd"), ("v(osc)", "OSC"),
             ("v(clk)", "CLK"), ("v(clk_ok)", "CLK_OK"))
    figure, panels = new_figure(len(names), 1, sharex=True)
    for axes, (column, label) in zip(panels, names):
        axes.plot(wake.time_us, wake.traces[column], color="tab:blue", linewidth=1)
        axes.set_ylabel(f"{label} (V)", rotation=0, ha="right", va="center")
        axes.set_ylim(-0.15, 1.1 * max(1.0, float(np.max(wake.traces[column]))))
        axes.grid(alpha=0.3)
        for mark in (wake.first_edge, wake.clk_ok):
            if mark is not None:
                axes.axvline(1e6 * (mark - wake.release), color="grey", linestyle=":",
                             linewidth=1)

    notes = []
    notes.append("no CLK edge" if wake.first_edge is None
                 else f"first CLK edge {1e9 * (wake.first_edge - wake.release):.0f} ns")
    notes.append("no CLK_OK" if wake.clk_ok is None
                 else f"CLK_OK {1e6 * (wake.clk_ok - wake.release):.2f} us")
    panels[-1].set_xlabel(f"time from the release of pd (us); {', '.join(notes)}")
    panels[-1].set_xlim(-1e6 * WAKE_BEFORE_S, 1e6 * WAKE_AFTER_S)
    figure.suptitle(f"Wake-up after the long sleep at {wake.corner}\n"
                    f"run {run_name} ({wake.source})")
    figure.tight_layout()
    figure.subplots_adjust(hspace=0.15)
    return save(figure, path)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def make_all(run, records, out, name=None):
    run, records, out = Path(run), Path(records), Path(out)
    if not (run / "spec").is_dir():
        raise PlotError(f"{run}: no spec folder, so it is not a signoff run folder")
    run_name = shown_path(run) if name is None else name
    records_name = shown_path(records)

    trims = trim_corners(run)
    models = model_corners(run)
    table = model_trim(records / TRIM_RECORD)
    wake = WakeTrace(run)

    written = [plot_freq_temp(trims, records, run_name, records_name, out / "freq_temp.png"),
               plot_wake(wake, run_name, out / "wake.png"),
               plot_trim(trims, models, table, run_name, records_name, out / "trim.png")]
    notes = [] if models is not None else [f"{run_name} holds no model bench run"]
    return written, notes


def main(argv):
    # NAME, when given, stands for the run folder in the titles
    if len(argv) not in (4, 5):
        print("usage: python3 tools/datasheet_plots.py RUN RECORDS OUT_DIR [NAME]",
              file=sys.stderr)
        return 2
    try:
        written, notes = make_all(*argv[1:])
    except PlotError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"datasheet_plots: note: {note}")
    for path in written:
        print(f"datasheet_plots: wrote {shown_path(path)} ({path.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
