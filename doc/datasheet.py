"""Writes doc/datasheet.md and its plots from one signoff run and the datasheet sweeps.

python3 doc/datasheet.py RUN --commit COMMIT [--sweeps build/datasheet] [--model build/model_sweeps]

RUN is a signoff run folder (build/signoff/kanrex of a CI run) and COMMIT the commit it ran on.
"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kanrex import sheet  # noqa: E402
from kanrex.deck import BANDS  # noqa: E402
from kanrex.search import RLOAD  # noqa: E402
from kanrex.table import corner_cells, limit_text, pending_reasons, row_entries, rows  # noqa: E402

DOC = ROOT / "doc"
PLOTS = DOC / "plots"
TEMPLATE = DOC / "datasheet.in.md"
OUTPUT = DOC / "datasheet.md"
LAYOUTS = ("kanrex_rect", "kanrex_vbias")
MACRO_CELLS = {"kanrex_rect", "kanrex_vbias", "kanrex_bank", "kanrex_limiter", "kanrex_pgood"}
COLD_CORNERS = ("tt_27c", "ss_0c")
MATCH_CORNER = "tt_27c"
SIZE = (6.4, 4.2)
DPI = 100
COLOURS = {"tt_27c": "tab:green", "ss_0c": "tab:blue", "ff_70c": "tab:red"}
STYLES = ("-", "--", ":", "-.")


def band_name(band):
    return f"{BANDS[band] / 1e6:.0f} MHz"


def row_named(name):
    found = [row for row in rows() if row["name"] == name]
    if not found:
        raise sheet.InputError(f"the specification has no row {name}")
    return found[0]


def bound(name):
    row = row_named(name)
    return row["min"] if "min" in row else row["max"]


def colour(corner):
    return COLOURS.get(corner, "tab:gray")


def new_figure(rows_count=1, columns=1, share_x=False):
    figure, axes = plt.subplots(rows_count, columns, figsize=SIZE, dpi=DPI, sharex=share_x,
                                squeeze=False)
    return figure, axes


# Figures are kept open and saved only once every input has been read and the text filled in,
# so that a failure leaves the committed plots as they were.
FIGURES = {}


def save(figure, name, label):
    figure.text(0.005, 0.005, label, fontsize=6.5, color="0.35", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    FIGURES[name] = figure


def write_figures():
    PLOTS.mkdir(parents=True, exist_ok=True)
    for name, figure in FIGURES.items():
        figure.savefig(PLOTS / name, dpi=DPI, pil_kwargs={"optimize": True})
    discard_figures()


def discard_figures():
    for figure in FIGURES.values():
        plt.close(figure)
    FIGURES.clear()


def small(axis):
    axis.tick_params(labelsize=7)
    axis.grid(True, color="0.9", linewidth=0.6)


# specification table

def source_of(run, row):
    bench = row["figure"].split(".")[0]
    if bench == sheet.MODEL_BENCH:
        return "model"
    if not (run.folder / "spec" / bench).is_dir():
        return "not run"
    return sheet.netlist_kind(run.folder, bench)


def spec_table(run, names, pending):
    lines = ["| Row | Limit | " + " | ".join(names) + " | From | Status |",
             "|---|---|" + "---|" * len(names) + "---|---|"]
    entries = row_entries(run.table)
    for row in rows():
        entry = entries[row["name"]]
        status = entry["Status"] if entry else "not run"
        if row["name"] in pending and not status.startswith("met"):
            status += ", pending"
        cells = corner_cells(run.values, row, names)
        lines.append(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells)
                     + f" | {source_of(run, row)} | {status} |")
    return "\n".join(lines)


def pending_text(run, pending):
    unmet = []
    entries = row_entries(run.table)
    for row in rows():
        entry = entries[row["name"]]
        if row["name"] in pending and not (entry and entry["Status"].startswith("met")):
            unmet.append(f"- {row['name']}: {pending[row['name']]}")
    if not unmet:
        return "Every binding row is met in this run."
    return ("The rows below are not met yet and stand on the pending list, with these reasons:\n\n"
            + "\n".join(unmet))


# curves

def power_plot(model_rows, names, label):
    curves = sheet.power_curves(model_rows, RLOAD)
    figure, axes = new_figure(2, 2, share_x=True)
    points = {band: [corner for corner in names if ("transistors", corner, band) in curves]
              for band in BANDS}
    for column, band in enumerate(BANDS):
        if not points[band]:
            raise sheet.InputError(f"the model sweeps hold no transistor point at {band_name(band)}")
        for corner in names:
            if ("model", corner, band) not in curves:
                raise sheet.InputError(f"the model sweeps hold no power sweep at {corner}, "
                                       f"{band_name(band)}, {RLOAD / 1e3:g} kOhm")
            pin, vout, pce = curves["model", corner, band]
            axes[0][column].plot(pin, pce, color=colour(corner), linewidth=1.2, label=corner)
            axes[1][column].plot(pin, vout, color=colour(corner), linewidth=1.2)
            if ("transistors", corner, band) in curves:
                pin, vout, pce = curves["transistors", corner, band]
                axes[0][column].plot(pin, pce, "o", color=colour(corner), markersize=3.5)
                axes[1][column].plot(pin, vout, "o", color=colour(corner), markersize=3.5)
        axes[0][column].set_title(band_name(band), fontsize=8)
        axes[1][column].set_xlabel("delivered power (dBm)", fontsize=8)
    axes[0][0].set_ylabel("PCE (%)", fontsize=8)
    axes[1][0].set_ylabel("VOUT (V)", fontsize=8)
    for axis in axes.flat:
        small(axis)
    axes[0][0].legend(fontsize=7, title="line: model, dot: transistors", title_fontsize=6.5)
    save(figure, "power_sweep.png", label)
    return points


def load_plot(model_rows, names, label):
    curves = sheet.load_curves(model_rows)
    figure, axes = new_figure(1, 2)
    present = {}
    for column, band in enumerate(BANDS):
        keys = sorted((key for key in curves if key[1] == band),
                      key=lambda key: (names.index(key[0]), key[2]))
        if not any(key[0] == names[0] for key in keys):
            raise sheet.InputError(f"the model sweeps hold no load sweep at {names[0]}, "
                                   f"{band_name(band)}")
        powers = sorted({key[2] for key in keys})
        for corner, _, power in keys:
            rload, vout = curves[corner, band, power]
            axes[0][column].semilogx(rload, vout, color=colour(corner),
                                     linestyle=STYLES[powers.index(power) % len(STYLES)],
                                     linewidth=1.1,
                                     label=f"{corner}, {power:g} dBm")
        present[band] = keys
        axes[0][column].set_title(band_name(band), fontsize=8)
        axes[0][column].set_xlabel("load (Ohm)", fontsize=8)
        axes[0][column].legend(fontsize=6)
        small(axes[0][column])
    axes[0][0].set_ylabel("VOUT (V)", fontsize=8)
    save(figure, "load_sweep.png", label)
    return present


def match_plot(match, label):
    figure, axes = new_figure(1, 2)
    stretch = bound("s11")
    for column, band in enumerate(BANDS):
        if (MATCH_CORNER, band) not in match:
            raise sheet.InputError(f"the match sweep has no run at {MATCH_CORNER}, {band_name(band)}")
        found = match[MATCH_CORNER, band]
        frequency = found["freq_hz"] / 1e6
        axis = axes[0][column]
        axis.plot(frequency, found["loss_db"], "o-", color="tab:blue", markersize=3,
                  linewidth=1.1, label="delivered / available")
        axis.plot(frequency, found["s11_db"], "s-", color="tab:orange", markersize=3,
                  linewidth=1.1, label="S11")
        axis.axhline(stretch, color="tab:orange", linestyle=":", linewidth=0.8)
        axis.axvline(BANDS[band] / 1e6, color="0.5", linewidth=0.8)
        axis.set_title(band_name(band), fontsize=8)
        axis.set_xlabel("frequency (MHz)", fontsize=8)
        small(axis)
    axes[0][0].set_ylabel("dB", fontsize=8)
    axes[0][0].legend(fontsize=7)
    save(figure, "match.png", label)
    return {band: match[MATCH_CORNER, band] for band in BANDS}


def limiter_plot(limiter, names, label):
    figure, axes = new_figure()
    axis = axes[0][0]
    for corner in names:
        vout, current = limiter[corner]
        axis.semilogy(vout, np.maximum(np.abs(current), 1e-15), color=colour(corner),
                      linewidth=1.2, label=corner)
    found = re.search(r"held at ([0-9.]+) V", row_named("ilim")["about"])
    if not found:
        raise sheet.InputError("the ilim row does not say at which VOUT it is held")
    held = float(found.group(1))
    axis.plot([held], [bound("ilim") * 1e-6], "kx", markersize=7, label="ilim limit")
    axis.axvline(bound("clamp"), color="0.4", linestyle=":", linewidth=0.8)
    axis.set_xlabel("VOUT (V)", fontsize=8)
    axis.set_ylabel("limiter current (A)", fontsize=8)
    axis.set_ylim(1e-13, 1e-1)
    axis.legend(fontsize=7)
    small(axis)
    save(figure, "limiter_iv.png", label)
    return held


def pgood_plot(run, names, rise_samples, fall_samples, spread_corner, label):
    figure, axes = new_figure()
    axis = axes[0][0]
    thresholds = {}
    for position, corner in enumerate(names):
        rise = run.values.get(("pgood_rise", corner))
        fall = run.values.get(("pgood_fall", corner))
        if not rise or not fall or len(rise) != 1 or len(fall) != 1:
            raise sheet.InputError(f"the run has no single PGOOD threshold pair at {corner}")
        thresholds[corner] = (rise[0], fall[0])
        axis.plot([position], rise, "^", color=colour(corner), markersize=7)
        axis.plot([position], fall, "v", color=colour(corner), markersize=7)
        if corner == spread_corner:
            offsets = np.linspace(-0.15, 0.15, rise_samples.size) + position + 0.3
            axis.plot(offsets, np.sort(rise_samples), ".", color="0.3", markersize=2.5,
                      label=f"{rise_samples.size} mismatch samples, sorted")
            axis.plot(offsets, np.sort(fall_samples), ".", color="0.3", markersize=2.5)
    axis.axhline(bound("pgood_rise"), color="tab:red", linestyle=":", linewidth=0.8,
                 label="rising, highest allowed")
    axis.axhline(bound("pgood_fall"), color="tab:blue", linestyle=":", linewidth=0.8,
                 label="falling, lowest allowed")
    axis.set_xticks(range(len(names)), names, fontsize=8)
    axis.set_xlim(-0.5, len(names) - 0.2)
    axis.set_ylabel("VOUT at the PGOOD edge (V)", fontsize=8)
    axis.legend(fontsize=7, loc="lower left")
    small(axis)
    save(figure, "pgood.png", label)
    return thresholds


def coldstart_plot(coldwave, label):
    figure, axes = new_figure(1, 2)
    target = bound("coldstart")
    for column, band in enumerate(BANDS):
        axis = axes[0][column]
        for corner in COLD_CORNERS:
            time, vout, gate = coldwave[corner, band]
            axis.plot(time * 1e6, vout, color=colour(corner), linewidth=1.2,
                      label=f"VOUT, {corner}")
            axis.plot(time * 1e6, gate, color=colour(corner), linewidth=1.0, linestyle="--",
                      label=f"switch gate, {corner}")
        axis.axhline(target, color="0.5", linestyle=":", linewidth=0.8)
        axis.set_title(band_name(band), fontsize=8)
        axis.set_xlabel("time (us)", fontsize=8)
        small(axis)
    axes[0][0].set_ylabel("V", fontsize=8)
    axes[0][0].legend(fontsize=6)
    save(figure, "coldstart.png", label)


# text

def fill(template, values):
    """Replaces every {{name}}; a name without a value, or a value without a place, fails."""
    names = set(re.findall(r"\{\{(\w+)\}\}", template))
    if names != set(values):
        raise sheet.InputError(f"template and values differ: {sorted(names ^ set(values))}")
    return re.sub(r"\{\{(\w+)\}\}", lambda match: values[match.group(1)], template)


def corner_list(found):
    return ", ".join(found) if found else "none"


def build(run_folder, commit, sweeps, model):
    discard_figures()
    corners = sheet.corners()
    names = list(corners)
    run = sheet.read_run(run_folder)
    missing = [corner for corner in names if corner not in run.corners]
    if missing:
        raise sheet.InputError(f"{run_folder} has no value at {', '.join(missing)}")
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit or ""):
        raise sheet.InputError(f"commit {commit!r} is not a commit hash")
    ci = f"CI run of commit {commit[:7]}"

    # sweep inputs, all read before anything is written
    match_folder = Path(sweeps) / "match"
    limiter_folder = Path(sweeps) / "limiter"
    cold_folder = Path(sweeps) / "coldwave"
    layout_folder = Path(sweeps) / "layout"
    match = sheet.read_match(match_folder)
    limiter = sheet.read_limiter(limiter_folder, names)
    coldwave = sheet.read_coldwave(cold_folder, COLD_CORNERS)
    model_rows = sheet.read_model_sweeps(model, names)
    stamps = {name: sheet.commit_of(folder) for name, folder in
              (("match", match_folder), ("limiter", limiter_folder), ("coldwave", cold_folder),
               ("model", model), ("layout", layout_folder))}
    kinds = {"match": sheet.netlist_kind(match_folder, "match"),
             "limiter": sheet.netlist_kind(limiter_folder, "limiter_iv"),
             "coldwave": sheet.netlist_kind(cold_folder, "coldwave"),
             "model": model_kind(model)}
    spread = row_named("pgood_spread")
    spread_corner = spread["corners"][0]
    rise_samples, fall_samples = sheet.pgood_samples(run.folder, spread_corner, spread["samples"])
    for layout in LAYOUTS:
        if not (PLOTS / f"{layout}_layout.png").is_file():
            raise sheet.InputError(f"doc/plots/{layout}_layout.png is missing: run make plots")
    pending = pending_reasons()
    pgood_kind = sheet.netlist_kind(run.folder, "pgood")

    def made_by(name):
        return f"make datasheet sweep of commit {stamps[name]}"

    def sweep_label(name, extra=""):
        return f"{made_by(name)}, {kinds[name]}{extra}"

    model_label = (f"model: make model-sweeps of commit {stamps['model']}; "
                   f"transistor points {kinds['model']}")
    points = power_plot(model_rows, names, model_label)
    loads = load_plot(model_rows, names, f"model: make model-sweeps of commit {stamps['model']}")
    centre = match_plot(match, sweep_label("match", f", {MATCH_CORNER}"))
    held = limiter_plot(limiter, names, sweep_label("limiter"))
    thresholds = pgood_plot(run, names, rise_samples, fall_samples, spread_corner,
                            f"{ci}, {pgood_kind}")
    coldstart_plot(coldwave, sweep_label("coldwave"))

    low, high = min(corners.values()), max(corners.values())
    values = {
        "run": f"{ci} (signoff verdict {run.verdict})",
        "temperature_range": f"{low:g} to {high:g} C",
        "spec_table": spec_table(run, names, pending),
        "pending": pending_text(run, pending),
        "power_caption": (
            f"Into {RLOAD / 1e3:g} kOhm at the band frequencies. Lines are the Verilog-A model "
            f"and dots the transistors ({kinds['model']}), at "
            + "; ".join(f"{band_name(band)}: {corner_list(points[band])}" for band in BANDS)
            + f". Made by make model-sweeps at commit {stamps['model']}."),
        "load_caption": (
            "The Verilog-A model at the band frequencies, one line a corner and delivered power ("
            + "; ".join(f"{band_name(band)}: "
                        + corner_list(sorted({f'{key[0]} at {key[2]:g} dBm' for key in loads[band]}))
                        for band in BANDS)
            + f"). Made by make model-sweeps at commit {stamps['model']}."),
        "match_caption": (
            f"Held runs at {MATCH_CORNER} and {format_count(centre)} frequencies a band, "
            f"{format_power(centre)} available, BAND set for each band. The dotted line is the "
            f"S11 stretch row's limit and the grey line the band frequency. Transistors, "
            f"{kinds['match']}, {made_by('match')}."),
        "limiter_caption": (
            f"A DC sweep of VOUT on the limiter alone at {corner_list(names)}. The cross is the "
            f"ilim row's limit at {held:g} V and the dotted line the clamp row's limit. "
            f"Transistors, {kinds['limiter']}, {made_by('limiter')}."),
        "pgood_table": pgood_table(names, thresholds, rise_samples, fall_samples, spread_corner),
        "pgood_caption": (
            f"Rising (up) and falling (down) thresholds at each corner, and beside {spread_corner} "
            f"its {rise_samples.size} mismatch samples. Transistors, {pgood_kind}, from the {ci}."),
        "coldstart_caption": (
            f"VOUT (solid) and the bank's switch gate (dashed) at {corner_list(COLD_CORNERS)}, "
            f"averaged over {1e9 * np.diff(coldwave[COLD_CORNERS[0], 0][0][:2])[0]:.0f} ns "
            f"bins. The dotted line is the coldstart row's limit, judged 10 us after the RF "
            f"starts. Transistors, {kinds['coldwave']}, {made_by('coldwave')}."),
        "layout_caption": (
            f"Pictures made by make plots from the layouts built at commit {stamps['layout']}."),
        "sources": sources_table(run_folder, ci, run.verdict, stamps, kinds,
                                 {"match": match_folder, "limiter": limiter_folder,
                                  "coldwave": cold_folder, "model": Path(model)}),
    }
    text = fill(TEMPLATE.read_text(), values)
    header = (f"<!-- Generated by doc/datasheet.py from doc/datasheet.in.md and the {ci}; "
              "edit those, not this file. -->\n")
    write_figures()
    OUTPUT.write_text(header + text)


def model_kind(folder):
    """Netlist of the transistor points in the model sweeps, from signoff's netlists folder."""
    found = sorted(Path(folder).glob("**/netlists"))
    if not found:
        raise sheet.InputError(f"{folder} has no netlists folder: cannot tell whether its "
                               "transistor points are extracted")
    return "extracted" if MACRO_CELLS & sheet.drawn_cells(found[0].parent) else "schematic"


def format_count(centre):
    counts = sorted({len(found["freq_hz"]) for found in centre.values()})
    return " or ".join(str(count) for count in counts)


def format_power(centre):
    powers = sorted({float(value) for found in centre.values() for value in found["pav_dbm"]})
    return " and ".join(f"{power:g} dBm" for power in powers)


def pgood_table(names, thresholds, rise_samples, fall_samples, spread_corner):
    lines = ["| Corner | Rising (V) | Falling (V) | Hysteresis (mV) |", "|---|---|---|---|"]
    for corner in names:
        rise, fall = thresholds[corner]
        lines.append(f"| {corner} | {rise:.3f} | {fall:.3f} | {1e3 * (rise - fall):.0f} |")
    lines.append(f"| {spread_corner}, sigma of {rise_samples.size} samples | "
                 f"{1e3 * sheet.sigma(rise_samples):.2f} mV | "
                 f"{1e3 * sheet.sigma(fall_samples):.2f} mV | |")
    return "\n".join(lines)


def sources_table(run_folder, ci, verdict, stamps, kinds, folders):
    lines = ["| Input | Made by | Read from | Commit | Netlist |", "|---|---|---|---|---|",
             f"| specification table, PGOOD thresholds and samples | `signoff run "
             f"signoff/kanrex.toml` ({verdict}) | `{run_folder}` | {ci.split()[-1]} | per row |",
             f"| input match | `make datasheet`, match bench of `sweeps/datasheet.toml` | "
             f"`{folders['match']}` | {stamps['match']} | {kinds['match']} |",
             f"| limiter I-V | `make datasheet`, limiter_iv bench | `{folders['limiter']}` | "
             f"{stamps['limiter']} | {kinds['limiter']} |",
             f"| cold start | `make datasheet`, coldwave bench | `{folders['coldwave']}` | "
             f"{stamps['coldwave']} | {kinds['coldwave']} |",
             f"| power and load curves | `make model-sweeps` | `{folders['model']}` | "
             f"{stamps['model']} | model, transistor points {kinds['model']} |",
             f"| layout pictures | `make plots` | `doc/plots` | {stamps['layout']} | drawn layout |"]
    return "\n".join(lines)


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--sweeps", default=str(ROOT / "build" / "datasheet"))
    parser.add_argument("--model", default=str(ROOT / "build" / "model_sweeps"))
    options = parser.parse_args(arguments)
    try:
        build(Path(options.run), options.commit, options.sweeps, options.model)
    except sheet.InputError as error:
        discard_figures()
        raise SystemExit(f"datasheet not written: {error}") from None


if __name__ == "__main__":
    main(sys.argv[1:])
