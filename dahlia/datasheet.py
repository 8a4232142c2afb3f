import argparse
import csv
import pathlib
import sys
import tomllib

import numpy

from dahlia import errors, stability
from dahlia.figures import BAND, CODES, SWEEP_MV, VCTRL_MV, WIDE, read_set, read_sweep

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


# RESULTS TABLE


def limits(configuration):
    """Every [[spec]] row of a configuration and the files it includes, by name."""
    rows = {}
    path = pathlib.Path(configuration)
    text = tomllib.loads(path.read_text())
    if "include" in text:
        rows.update(limits(text["include"]))
    for row in text.get("spec", []):
        rows[row["name"]] = row
    return rows


def read_values(path):
    """Figures of a signoff run by row and place."""
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["value"] == "":
                continue
            values.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    return values


def bound(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def drawn_cells(configuration):
    """Cells of a configuration that have a layout, from its library default or their own entry."""
    text = tomllib.loads(pathlib.Path(configuration).read_text())
    library = text.get("library", {})
    drawn = {name for name in library.get("cells", []) if library.get("layout")}
    for cell in text.get("cell", []):
        if cell.get("layout"):
            drawn.add(cell["name"])
        elif "layout" in cell:
            drawn.discard(cell["name"])
    return drawn


def netlist_mark(run, row, where, drawn):
    """E where the run simulated every drawn cell it holds from its extraction, S where it
    simulated none, P where only some, read from the run's cells.spice."""
    bench = row["figure"].split(".")[0]
    folder = where.replace("tt sample ", "tt_sample_").replace(" ", "_").replace("=", "_")
    cells = run / "spec" / bench / folder / "cells.spice"
    if not cells.is_file():
        raise ValueError(f"row {row['name']} at {where}: {cells} missing")
    extracted = {}
    for line in cells.read_text().splitlines():
        if line.startswith("* ") and not line.startswith("* The cells of"):
            # A cell extracted by Magic, or from the project's own extraction, has a line
            # that says so, and the latter is followed by a bare line of its name.
            name, _, how = line[2:].partition(",")
            extracted[name.strip()] = extracted.get(name.strip(), False) or "extracted by" in how
    held = [extracted[name] for name in sorted(drawn) if name in extracted]
    if held and all(held):
        return "E"
    return "P" if any(held) else "S"


def worse(row, first, second):
    """The pair (value, ...) of the two that is further from meeting the row."""
    if first is None:
        return second
    if "max" in row:
        return second if second[0] > first[0] else first
    return second if second[0] < first[0] else first


def worst(row, pairs):
    """The pair (value, ...) furthest from meeting the row, or None for no pairs."""
    found = None
    for pair in pairs:
        found = worse(row, found, pair)
    return found


def read_crossings(path):
    """Figures of make crossings by bench and name, as (value, case) pairs."""
    figures = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            key = f"{record['bench']}.{record['figure']}"
            figures.setdefault(key, []).append((float(record["value"]), record["case"]))
    if not figures:
        raise ValueError(f"{path}: no figures")
    return figures


def results_table(configuration, run, model_rows, logic_rows, prefix="", crossings=None):
    rows = limits(configuration)
    drawn = drawn_cells(configuration)
    values = read_values(run / "spec" / "values.csv")
    lines = []
    for name, row in rows.items():
        cells = {corner: None for corner in CORNERS}
        samples = []
        for where, value in values.get(name, []):
            # a row with settings (vdd=1.75, vdd_logic=1.08) shows its worst at each corner
            corner, _, setting = where.partition(" ")
            if name in logic_rows:
                text = f"{value:.4g}"
            elif name in model_rows:
                text = f"{value:.4g} M"
            else:
                text = f"{value:.4g} {netlist_mark(run, row, where, drawn)}"
            if where.startswith("tt sample"):
                samples.append((value, text))
            elif corner in cells and (not setting or "=" in setting):
                cells[corner] = worse(row, cells[corner], (value, text))
            else:
                raise ValueError(f"row {name}: unknown place {where!r}")
        cells = {corner: cell[1] if cell else "" for corner, cell in cells.items()}
        sample_text = f"{worst(row, samples)[1]} (worst of {len(samples)})" if samples else ""
        if not any(cells.values()) and not samples:
            cells["tt"] = "not measured"
        name_text = f"{prefix}{name} (stretch)" if row.get("stretch") else f"{prefix}{name}"
        line = [name_text, bound(row), *cells.values(), sample_text]
        if crossings is not None:
            found = worst(row, crossings.get(row["figure"], []))
            line.append(f"{found[0]:.4g} ({found[1]})" if found and "corners" not in row else "")
        lines.append(line)
    return lines


def rst_table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    body = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)), rule]
    body += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)) for line in lines]
    body.append(rule)
    return "\n".join(body)


# PLOTS


def chain_plots(directory, pyplot):
    s = read_set(directory, "chain_{v}_{k}.s2p", BAND)
    mid = s[VCTRL_MV.index(600)]
    ghz = BAND / 1e9

    figure, (phase_axes, gain_axes) = pyplot.subplots(1, 2, figsize=(9, 3.6))
    lags = errors.phase_lags(mid[:, :, 1, 0])
    for code in CODES:
        phase_axes.plot(ghz, lags[code], color="tab:blue", linewidth=0.8)
        gain_axes.plot(ghz, errors.gain_db(mid[code, :, 1, 0]), color="tab:red", linewidth=0.8)
    phase_axes.set(xlabel="frequency (GHz)", ylabel="phase lag against code 0 (deg)", yticks=range(0, 361, 45))
    gain_axes.set(xlabel="frequency (GHz)", ylabel="gain (dB)")
    for axes in (phase_axes, gain_axes):
        axes.grid(alpha=0.3)
    figure.suptitle("32 codes, vctrl 0.6 V, tt")
    figure.tight_layout()

    match, match_axes = pyplot.subplots(figsize=(5, 3.6))
    for code in CODES:
        for row, color in ((0, "tab:blue"), (1, "tab:green")):
            match_axes.plot(ghz, errors.gain_db(mid[code, :, row, row]), color=color, linewidth=0.8)
    match_axes.plot([], [], color="tab:blue", label="S11")
    match_axes.plot([], [], color="tab:green", label="S22")
    match_axes.axhline(-7, color="black", linestyle="--", linewidth=0.8)
    match_axes.set(xlabel="frequency (GHz)", ylabel="return (dB)", title="32 codes, vctrl 0.6 V, tt")
    match_axes.grid(alpha=0.3)
    match_axes.legend()
    match.tight_layout()
    return figure, match


def sweep_plot(run, pyplot):
    figure, (gain_axes, phase_axes) = pyplot.subplots(1, 2, figsize=(9, 3.6))
    volts = numpy.array(SWEEP_MV) / 1e3
    for corner in CORNERS:
        s21 = read_sweep(run / "spec" / "vga_sweep" / corner)
        phase = numpy.degrees(numpy.unwrap(numpy.angle(s21)))
        gain_axes.plot(volts, errors.gain_db(s21), marker=".", label=corner)
        phase_axes.plot(volts, phase - phase[0], marker=".", label=corner)
    gain_axes.set(xlabel="vctrl (V)", ylabel="gain (dB)")
    phase_axes.set(xlabel="vctrl (V)", ylabel="phase against vctrl 0 (deg)")
    for axes in (gain_axes, phase_axes):
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7)
    figure.suptitle("Chain at code 0, 60 GHz")
    figure.tight_layout()
    return figure


def stability_plot(run, pyplot):
    figure, axes = pyplot.subplots(figsize=(5, 3.6))
    for corner in CORNERS:
        s = read_set(run / "spec" / "stability" / corner, "stab_{v}_{k}.s2p", WIDE)
        k, _ = stability.rollett(s)
        axes.loglog(WIDE / 1e9, k.min(axis=(0, 1)), label=corner)
    axes.axhline(1, color="black", linestyle="--", linewidth=0.8)
    axes.set(xlabel="frequency (GHz)", ylabel="Rollett K, least of all codes and vctrl")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7)
    figure.tight_layout()
    return figure


# COMMAND LINE


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dahlia.datasheet")
    parser.add_argument("run", type=pathlib.Path, help="output folder of signoff run signoff/rx_chain.toml")
    parser.add_argument("--configuration", default="signoff/rx_chain.toml")
    parser.add_argument("--table", type=pathlib.Path, required=True, help="reST results table to write")
    parser.add_argument("--plots", type=pathlib.Path, required=True, help="folder for the PNG plots")
    parser.add_argument("--title", required=True, help="the run named in the table's caption")
    parser.add_argument("--crossings", type=pathlib.Path, required=True,
                        help="figures.csv of make crossings, for the worst crossing of each row")
    parser.add_argument("--crossings-title", required=True, help="the crossings run named in the caption")
    parser.add_argument("--also", nargs=2, action="append", default=[], metavar=("CONFIGURATION", "RUN"),
                        help="another configuration's rows, from its own run, prefixed by its name")
    arguments = parser.parse_args(argv)

    model_rows = {"model_agreement", "rms_phase_band", "model_rms_phase"}
    logic_rows = {"logic_bench", "logic_reset", "flow_violations", "slack_slow", "slack_fast"}
    crossings = read_crossings(arguments.crossings)
    header = ["row", "limit", *CORNERS, "samples at tt", "worst crossing"]
    lines = results_table(arguments.configuration, arguments.run, model_rows, logic_rows, crossings=crossings)
    for configuration, run in arguments.also:
        prefix = pathlib.Path(configuration).stem + "."
        lines += [line + [""] for line in results_table(configuration, pathlib.Path(run), model_rows, logic_rows, prefix)]
    arguments.table.write_text(
        f".. Generated by python3 -m dahlia.datasheet from {arguments.title}, with the crossings "
        f"of {arguments.crossings_title}. Do not edit.\n\n"
        + rst_table(header, lines)
        + "\n"
    )

    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    arguments.plots.mkdir(parents=True, exist_ok=True)
    states, match = chain_plots(arguments.run / "spec" / "chain" / "tt", pyplot)
    plots = {
        "states.png": states,
        "match.png": match,
        "vga_sweep.png": sweep_plot(arguments.run, pyplot),
        "stability.png": stability_plot(arguments.run, pyplot),
    }
    for name, figure in plots.items():
        figure.savefig(arguments.plots / name, dpi=90)
        pyplot.close(figure)
    return 0


if __name__ == "__main__":
    sys.exit(main())
