"""Datasheet curves (doc/datasheet_NAME.png) and row table (doc/datasheet_rows.rst) from a channel sign-off run."""

import argparse
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

GENERATOR = "doc/datasheet.py"
ROOT = Path(__file__).resolve().parent.parent
DEFAULT_RUN = "build/signoff/maincompress"
DEFAULT_LIMITS = ROOT / "signoff" / "maincompress.limits.toml"
# the channel's configuration, whose own rows (drift, skew, supply) the table lists too
DEFAULT_CONFIG = ROOT / "signoff" / "maincompress.toml"

LSB_MV = 500 / 1024
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
SLOW_CORNERS = ("ss_cold", "ss_hot")
CORNER_COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:purple"}
ENC_SUBTOTALS = ("enc_e", "after_ota_out_e")
SIZE_INCHES = (6.4, 4.2)
DPI = 100


class DatasheetError(Exception):
    pass


# readers

def read_figures(path):
    """Figures a bench printed as `name = value`, one a line; other lines are prose and skipped."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")

    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if "=" not in line:
            continue
        match = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if not match:
            raise DatasheetError(f"{path}:{number}: unreadable figure line {line!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: {name} is not a number ({text!r})") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: {name} is {text}")
        if name in figures:
            raise DatasheetError(f"{path}:{number}: {name} is printed twice")
        figures[name] = value

    if not figures:
        raise DatasheetError(f"{path}: no figure in it")
    return figures


def read_curve(path, columns):
    """Columns of a CSV file with a header line, as float arrays, photons rising."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")

    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise DatasheetError(f"{path}: empty")
    header = [name.strip() for name in lines[0].split(",")]
    if header != list(columns):
        raise DatasheetError(f"{path}: header is {','.join(header)}, expected {','.join(columns)}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        if len(fields) != len(columns):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected {len(columns)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise DatasheetError(f"{path}:{number}: not a number in {line!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise DatasheetError(f"{path}:{number}: not a finite number in {line!r}")
        rows.append(row)

    if len(rows) < 2:
        raise DatasheetError(f"{path}: {len(rows)} data lines, at least 2 needed")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise DatasheetError(f"{path}: {columns[0]} does not rise from line to line")
    return {name: table[:, index] for index, name in enumerate(columns)}


def read_transfer(path):
    return read_curve(path, ("photons", "signal_mv"))


def one_photon_mv(path):
    curve = read_transfer(path)
    found = np.flatnonzero(curve["photons"] == 1)
    if found.size != 1:
        raise DatasheetError(f"{path}: no point at 1 photon")
    return float(curve["signal_mv"][found[0]])


def secants(curve):
    """Slope between neighbouring points, with the interval each holds over."""
    photons, signal = curve["photons"], curve["signal_mv"]
    return photons[:-1], photons[1:], np.diff(signal) / np.diff(photons)


def code_step_limit(photons):
    photons = np.asarray(photons, dtype=float)
    return np.where(photons <= 4, 0.5, np.sqrt(photons) / 4)


def sample_folders(run, bench, corner):
    """Folders CORNER_sample_1 to CORNER_sample_N, which must run without a gap."""
    base = Path(run) / "spec" / bench
    numbers = sorted(int(folder.name.rsplit("_", 1)[1]) for folder in base.glob(f"{corner}_sample_*")
                     if folder.name.rsplit("_", 1)[1].isdigit())
    if len(numbers) < 2:
        raise DatasheetError(f"{base}: fewer than 2 mismatch samples at {corner}")
    if numbers != list(range(1, len(numbers) + 1)):
        raise DatasheetError(f"{base}: samples at {corner} are not numbered 1 to {len(numbers)}")
    return [base / f"{corner}_sample_{number}" for number in numbers]


def enc_groups(figures, source="noise bench"):
    """ENC of each noise group (e rms), and the total; the groups must add up to it in quadrature."""
    if "enc_e" not in figures:
        raise DatasheetError(f"{source}: no enc_e")
    # charge gains in uV per electron also end in _e
    groups = {name[:-2]: value for name, value in figures.items()
              if name.endswith("_e") and not name.endswith("_per_e") and name not in ENC_SUBTOTALS}
    if not groups:
        raise DatasheetError(f"{source}: no group of ENC")
    total = figures["enc_e"]
    quadrature = math.sqrt(sum(value**2 for value in groups.values()))
    if abs(quadrature - total) > 0.01 * total:
        raise DatasheetError(f"{source}: groups add up to {quadrature:.1f} e in quadrature, not to enc_e = {total:g}")
    return groups, total


# row table

def read_markdown_table(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or not all(line.startswith("|") and line.endswith("|") for line in lines):
        raise DatasheetError(f"{path}: not a Markdown table")

    def cells(line):
        return [cell.strip() for cell in line[1:-1].split("|")]

    header = cells(lines[0])
    rows = []
    for number, line in enumerate(lines[2:], 3):
        row = cells(line)
        if len(row) != len(header):
            raise DatasheetError(f"{path}:{number}: {len(row)} cells, expected {len(header)}")
        rows.append(dict(zip(header, row)))
    return rows


def read_limits(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    try:
        specs = tomllib.loads(path.read_text()).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not specs:
        raise DatasheetError(f"{path}: no [[spec]] row")
    return specs


def row_source(figure):
    bench = figure.split(".", 1)[0]
    return {"model": "model", "logic": "logic", "flow": "flow"}.get(bench, "extracted core")


def row_status(text):
    """Status words of the table without the netlist that signoff names ("met on the schematic")."""
    match = re.fullmatch(r"(met|missed)(?: on the [a-z ]+?)?( \(stretch\))?", text)
    if not match:
        return text
    word, stretch = match.groups()
    return f"stretch {word}" if stretch else word


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    bounds = []
    if "min" in spec:
        bounds.append(f"at least {spec['min']:g}{unit}")
    if "max" in spec:
        bounds.append(f"at most {spec['max']:g}{unit}")
    return ", ".join(bounds)


def spec_rows(run, limits_path, *more_paths):
    """One record a row, from the run's spec/table.md and report.json.

    limits_path is the locked limits file, and more_paths name files with
    rows of the project's own, whose records say so in their source.
    """
    report_path = Path(run) / "report.json"
    if not report_path.is_file():
        raise DatasheetError(f"{report_path}: missing")
    try:
        report = json.loads(report_path.read_text())
        items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
        figures = report["figures"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{report_path}: no spec check in it ({error})") from None

    table = read_markdown_table(Path(run) / "spec" / "table.md")
    specs = {spec["about"]: spec for spec in read_limits(limits_path)}
    own = {spec["about"]: spec for path in more_paths for spec in read_limits(path)}
    specs.update({about: {**spec, "own": True} for about, spec in own.items() if about not in specs})
    rows = []
    for line in table:
        for column in ("Row", "Limit", "Worst", "Unit", "Where", "Status"):
            if column not in line:
                raise DatasheetError(f"spec/table.md has no {column} column")
        spec = specs.get(line["Row"])
        if spec is None:
            raise DatasheetError(f"spec/table.md row {line['Row']!r} is not a row of {limits_path} "
                                 f"or {', '.join(map(str, more_paths)) or 'another file'}")
        name, status = spec["name"], row_status(line["Status"])

        # cross-check with the report, which names the rows
        item = items.get(name)
        if item is None and not spec.get("stretch"):
            raise DatasheetError(f"{report_path}: row {name} is not in the spec check")
        if item is not None and (item["status"] == "pass") != (status == "met"):
            raise DatasheetError(f"row {name}: report says {item['status']}, table says {line['Status']!r}")
        if line["Worst"]:
            figure = figures.get(f"spec.{name}")
            if figure is None or not math.isclose(float(line["Worst"]), figure, rel_tol=1e-3):
                raise DatasheetError(f"row {name}: table's worst {line['Worst']} is not the report's {figure}")

        worst = f"{line['Worst']} {line['Unit']}".strip() if line["Worst"] else ""
        source = row_source(spec["figure"]) + (", row of our own" if spec.get("own") else "")
        rows.append({"name": name, "about": line["Row"], "limit": limit_text(spec), "worst": worst,
                     "where": line["Where"], "source": source, "status": status})

    missing = set(items) - {row["name"] for row in rows}
    if missing:
        raise DatasheetError(f"spec/table.md lacks the rows {', '.join(sorted(missing))}")
    return rows


def rows_rst(rows, run):
    columns = (("Row", "name"), ("Description", "about"), ("Limit", "limit"), ("Worst", "worst"),
               ("Where", "where"), ("Source", "source"), ("Status", "status"))
    lines = [f".. Generated by {GENERATOR} from {run}. Do not edit.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    for row in [{key: title for title, key in columns}] + rows:
        for position, (_, key) in enumerate(columns):
            mark = "*" if position == 0 else " "
            lines.append(f"   {mark} - {row[key]}")
    return "\n".join(lines) + "\n"


# curves

def load_run(run):
    """Every input of the curves, read and checked before anything is drawn."""
    spec = Path(run) / "spec"
    data = {"transfer": {}, "model": {}, "spread": {}}
    for corner in CORNERS:
        data["transfer"][corner] = read_transfer(spec / "transfer" / corner / "transfer_curve.csv")
    for corner in SLOW_CORNERS:
        path = spec / "model" / corner / "model_curve.csv"
        data["model"][corner] = read_transfer(path)
        if np.any(np.diff(data["model"][corner]["signal_mv"]) <= 0):
            raise DatasheetError(f"{path}: the signal does not rise at every step, so no code step can be drawn")
        data["spread"][corner] = np.array([one_photon_mv(folder / "transfer_curve.csv")
                                           for folder in sample_folders(run, "transfer", corner)])
    path = spec / "model" / "tt" / "model_agreement.csv"
    data["agreement"] = read_curve(path, ("photons", "model_mv", "transistor_mv"))
    if data["agreement"]["transistor_mv"][-1] <= 0:
        raise DatasheetError(f"{path}: the transistor curve ends at or below 0 mV")
    path = spec / "noise" / "ss_hot" / "command.log"
    data["enc"] = enc_groups(read_figures(path), path)
    return data


def new_figure(plt, rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE_INCHES, dpi=DPI, sharex=rows > 1, squeeze=False)
    return figure, axes[:, 0]


def save(plt, figure, out, name, run, title):
    figure.text(0.01, 0.01, f"{GENERATOR} from {run}", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    path = Path(out) / f"datasheet_{name}.png"
    figure.savefig(path, dpi=DPI, metadata={"Title": title, "Software": GENERATOR, "Source": str(run)})
    plt.close(figure)
    return path


def draw_transfer(plt, data, out, run):
    figure, (axis,) = new_figure(plt)
    for corner in CORNERS:
        curve = data["transfer"][corner]
        axis.plot(curve["photons"], curve["signal_mv"], "o-", markersize=3, color=CORNER_COLOURS[corner], label=corner)
    axis.set_xlabel("photons (3000 e each)")
    axis.set_ylabel("signal (mV)")
    axis.set_title("Transfer curve, extracted core")
    axis.grid(alpha=0.3)
    axis.legend()
    return save(plt, figure, out, "transfer", run, "Transfer curve at the four corners")


def photon_axes(axis, label, title):
    """Log-log axes over 0.5 to 1000 photons."""
    axis.set_xscale("log")
    axis.set_yscale("log")
    axis.set_xlim(0.5, 1000)
    axis.set_xlabel("photons n")
    axis.set_ylabel(label)
    axis.set_title(title)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)


def draw_gain(plt, data, out, run):
    figure, (axis,) = new_figure(plt)
    for corner in SLOW_CORNERS:
        colour = CORNER_COLOURS[corner]
        low, high, slope = secants(data["model"][corner])
        axis.plot((low + high) / 2, slope, "-", color=colour, label=f"{corner} model")

        # a sweep secant holds over its whole interval, so it is drawn as a step
        low, high, slope = secants(data["transfer"][corner])
        axis.hlines(slope, np.maximum(low, 0.5), high, color=colour, linewidth=2.5, alpha=0.5,
                    label=f"{corner} transistor secants")

    photons = np.logspace(np.log10(0.5), 3, 200)
    axis.plot(photons, 4 * LSB_MV / np.sqrt(photons), "k--", label=f"{4 * LSB_MV:.2f} mV / sqrt(n) (4 LSB)")
    photon_axes(axis, "incremental gain (mV per photon)", "Incremental gain at the slow corner")
    return save(plt, figure, out, "gain", run, "Incremental gain against the code-step bound")


def draw_code_step(plt, data, out, run):
    figure, (axis,) = new_figure(plt)
    for corner in SLOW_CORNERS:
        low, high, slope = secants(data["model"][corner])
        axis.plot((low + high) / 2, LSB_MV / slope, "-", color=CORNER_COLOURS[corner], label=f"{corner} model")

    photons = np.logspace(np.log10(0.5), 3, 400)
    axis.plot(photons, code_step_limit(photons), "k--", label="limit (0.5, then sqrt(n)/4)")
    photon_axes(axis, "code step (photons)", "ADC code step referred to photons, model")
    return save(plt, figure, out, "code_step", run, "Code step at the slow corner")


def draw_agreement(plt, data, out, run):
    curve = data["agreement"]
    photons, model, transistor = curve["photons"], curve["model_mv"], curve["transistor_mv"]
    difference = 100 * (model - transistor) / transistor[-1]

    figure, (upper, lower) = new_figure(plt, rows=2)
    upper.plot(photons, transistor, "o", markersize=3, color="tab:green", label="transistor (extracted core)")
    upper.plot(photons, model, "-", color="black", linewidth=1, label="model")
    upper.set_ylabel("signal (mV)")
    upper.set_title(f"Model against transistors at tt, worst {np.max(np.abs(difference)):.2f} % of full scale")
    upper.grid(alpha=0.3)
    upper.legend(fontsize=8)

    lower.plot(photons, difference, "o-", markersize=3, color="black")
    lower.axhline(2, color="k", linestyle="--", linewidth=1, label="limit")
    lower.axhline(-2, color="k", linestyle="--", linewidth=1)
    lower.legend(fontsize=8)
    lower.set_xlabel("photons")
    lower.set_ylabel("model - transistor\n(% of full scale)", fontsize=9)
    lower.grid(alpha=0.3)
    return save(plt, figure, out, "agreement", run, "Model against transistor transfer curve at tt")


def draw_enc(plt, data, out, run):
    groups, total = data["enc"]
    names = sorted(groups, key=groups.get)

    figure, (axis,) = new_figure(plt)
    axis.barh(names, [groups[name] for name in names], color="tab:red")
    axis.set_xlabel("ENC of each group (e rms), squares add up to the total's square")
    axis.set_title(f"ENC by source at ss_hot, total {total:.1f} e rms (.noise estimate)", fontsize=10)
    axis.tick_params(axis="y", labelsize=8)
    axis.grid(alpha=0.3, axis="x")
    return save(plt, figure, out, "enc", run, "ENC by source at ss_hot")


def draw_gain_spread(plt, data, out, run):
    figure, (axis,) = new_figure(plt)
    for position, corner in enumerate(SLOW_CORNERS):
        values = data["spread"][corner]
        mean, sigma = values.mean(), values.std(ddof=1)

        # fixed offsets spread the points out without a random draw
        offsets = 0.15 * (np.arange(values.size) % 5 - 2) / 2
        axis.plot(values, position + offsets, "o", color=CORNER_COLOURS[corner],
                  label=f"{corner}: {values.size} seeds, mean {mean:.3f} mV, sigma/mean {100 * sigma / mean:.2f} %")
    axis.set_yticks(range(len(SLOW_CORNERS)), SLOW_CORNERS)
    axis.set_ylim(-0.7, len(SLOW_CORNERS) - 0.3 + 0.6)
    axis.set_xlabel("one-photon signal (mV)")
    axis.set_title("One-photon signal over the mismatch seeds, extracted core")
    axis.grid(alpha=0.3, axis="x")
    axis.legend(fontsize=8, loc="upper left")
    return save(plt, figure, out, "gain_spread", run, "One-photon signal over the mismatch seeds")


DRAWINGS = (draw_transfer, draw_gain, draw_code_step, draw_agreement, draw_enc, draw_gain_spread)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default=DEFAULT_RUN, help=f"channel sign-off run folder ({DEFAULT_RUN})")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNGs and the row table")
    parser.add_argument("--limits", default=str(DEFAULT_LIMITS), help="the locked limits file")
    parser.add_argument("--config", default=str(DEFAULT_CONFIG), help="the configuration with rows of our own")
    parser.add_argument("--name", help="how the footers and the row table name the run (default: its folder)")
    args = parser.parse_args(argv)
    name = args.name or args.run

    if not Path(args.run).is_dir():
        sys.exit(f"datasheet: no run folder {args.run} (run make signoff first, or give RUNS=DIR)")
    try:
        data = load_run(args.run)
        rows = spec_rows(args.run, args.limits, args.config)
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    Path(args.out).mkdir(parents=True, exist_ok=True)
    try:
        for draw in DRAWINGS:
            print(draw(plt, data, args.out, name))
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")

    table = Path(args.out) / "datasheet_rows.rst"
    table.write_text(rows_rst(rows, name))
    print(table)


if __name__ == "__main__":
    main()
