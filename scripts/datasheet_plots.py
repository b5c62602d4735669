#!/usr/bin/env python3
"""Datasheet plots from recorded runs."""
import argparse
import csv
import re
import shutil
import sys
import tempfile
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from datasheet import DatasheetError, read_limits, read_values, worst  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:red"}
PERIOD = 100e-9
# the settle bench's 1 V read starts at cycle 76 and samples from its cycle 20
SETTLE_READ_START = 76 * PERIOD
SETTLE_SAMPLE_START = SETTLE_READ_START + 20 * PERIOD
NOISE_TERM = re.compile(r"^noise: ([a-e]), (.+?): ([-+0-9.eE]+) uV rms$")
NOISE_TOTAL = re.compile(r"^output_uv = ([-+0-9.eE]+)$")
SAMPLE = re.compile(r"^(\w+)(?: sample (\d+))?$")
RAMP = re.compile(r"^(\w+) ramp=([0-9.]+)([munp]?)$")
PREFIX = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return plt


# recorded inputs

def read_waves(path):
    """Time and value columns written by wrdata, as lists of floats."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; run the bench first")
    columns = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise DatasheetError(f"{path}:{number}: cannot parse '{line.strip()}'") from None
        if columns is None:
            columns = [[] for _ in numbers]
        if len(numbers) != len(columns):
            raise DatasheetError(f"{path}:{number}: {len(numbers)} columns, expected {len(columns)}")
        for column, value in zip(columns, numbers):
            column.append(value)
    if not columns or len(columns[0]) < 2:
        raise DatasheetError(f"{path}: holds no waveform")
    return columns


def read_noise_terms(path):
    """Noise terms and total of one noise run, in uV rms, from its command log."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; run the noise bench first")
    terms, total = {}, None
    for line in path.read_text().splitlines():
        line = line.strip()
        match = NOISE_TERM.match(line)
        if match:
            terms[match.group(1)] = (match.group(2), float(match.group(3)))
        match = NOISE_TOTAL.match(line)
        if match:
            total = float(match.group(1))
    missing = sorted(set("abcde") - set(terms))
    if missing or total is None:
        raise DatasheetError(f"{path}: missing noise terms {missing or ''}{'' if total is not None else ' and the total'}")
    return terms, total


def by_corner(figures):
    """Figures of one row as {corner: [values]}, nominal run and samples alike."""
    grouped = {}
    for where, value, _unit, _netlist in figures:
        match = SAMPLE.match(where)
        if not match:
            raise DatasheetError(f"unexpected place '{where}'")
        grouped.setdefault(match.group(1), []).append(value)
    return grouped


def startup_by_ramp(figures):
    """Start-up times as {corner: [(ramp in s, time in us)]}, in ramp order."""
    grouped = {}
    for where, value, _unit, _netlist in figures:
        match = RAMP.match(where)
        if not match:
            raise DatasheetError(f"unexpected start-up place '{where}'")
        ramp = float(match.group(2)) * PREFIX[match.group(3)]
        grouped.setdefault(match.group(1), []).append((ramp, value))
    return {corner: sorted(points) for corner, points in grouped.items()}


def read_record(path):
    """A record's header lines (starting with #) and its CSV rows."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such record; run its make target first")
    header, body = [], []
    for line in path.read_text().splitlines():
        (header if line.startswith("#") else body).append(line)
    if not header:
        raise DatasheetError(f"{path}: no header naming the command that made it")
    rows = list(csv.DictReader(body))
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return [line.lstrip("# ") for line in header], rows


def need(values, row):
    if row not in values:
        raise DatasheetError(f"the run has no figures of row {row}")
    return values[row]


# plots

def number(row, name, path):
    try:
        return float(row[name])
    except (KeyError, TypeError, ValueError):
        raise DatasheetError(f"{path}: '{row.get(name)}' in column {name} is not a number") from None


def plot_transfer(plt, path, out):
    """Model's transfer curve and INL at each corner, from the linearity record."""
    header, rows = read_record(path)
    curves = {}
    for row in rows:
        charge = number(row, "charge_fc", path)
        deviation = None if row.get("inl_pct") in ("", None) else number(row, "inl_pct", path)
        curves.setdefault(row.get("corner"), []).append((charge, number(row, "out_v", path), deviation))
    figure, (curve_axis, inl_axis) = plt.subplots(1, 2, figsize=(7.5, 2.8), dpi=100)
    for corner in CORNERS:
        points = sorted(curves.get(corner, []))
        if not points:
            raise DatasheetError(f"{path}: no curve at {corner}")
        curve_axis.plot([q for q, _, _ in points], [v for _, v, _ in points], color=COLOURS[corner],
                        linewidth=1.0, label=corner)
        inside = [(q, d) for q, _, d in points if d is not None]
        if not inside:
            raise DatasheetError(f"{path}: no INL at {corner}")
        inl_axis.plot([q for q, _ in inside], [d for _, d in inside], color=COLOURS[corner],
                      linewidth=1.0, label=corner)
    curve_axis.axvline(330, color="black", linewidth=0.6, linestyle=":")
    curve_axis.set_xlabel("pixel charge (fC)")
    curve_axis.set_ylabel("held output (V)")
    curve_axis.set_title("transfer curve, model")
    curve_axis.legend(fontsize=7)
    for bound in (-0.1, 0.1):
        inl_axis.axhline(bound, color="black", linewidth=0.6, linestyle=":")
    inl_axis.set_xlabel("pixel charge (fC)")
    inl_axis.set_ylabel("INL (% of full scale)")
    inl_axis.set_title("INL against the dark to full-scale line")
    inl_axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    return header[0]


def bin_centre(row, path):
    """Middle of a histogram bin; the open bins at either end sit at their one edge."""
    low, high = row.get("bin_low_mv"), row.get("bin_high_mv")
    if low in ("", None) and high in ("", None):
        raise DatasheetError(f"{path}: a bin with neither edge")
    if low in ("", None):
        return number(row, "bin_high_mv", path)
    if high in ("", None):
        return number(row, "bin_low_mv", path)
    return (number(row, "bin_low_mv", path) + number(row, "bin_high_mv", path)) / 2


def plot_calibration(plt, path, out):
    """Histogram of the model's residual dark offset after calibration at each corner."""
    header, rows = read_record(path)
    figure, axis = plt.subplots(figsize=(6, 2.8), dpi=100)
    for corner in CORNERS:
        if corner not in rows[0]:
            raise DatasheetError(f"{path}: no counts at {corner}")
        centres = [bin_centre(row, path) for row in rows]
        counts = [number(row, corner, path) for row in rows]
        axis.step(centres, counts, where="mid", color=COLOURS[corner], linewidth=1.0,
                  label=f"{corner}, {int(sum(counts))} draws")
    for bound in (-2.0, 2.0):
        axis.axvline(bound, color="black", linewidth=0.6, linestyle=":")
    axis.set_xlabel("residual dark offset (mV)")
    axis.set_ylabel("draws")
    axis.set_title("calibration on the model over offset and mismatch draws")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    return header[0]


def plot_settling(plt, spec_folder, out):
    figure, (level_axis, error_axis) = plt.subplots(1, 2, figsize=(7.5, 2.8), dpi=100)
    for corner in CORNERS:
        time, ca_out, _, line = read_waves(Path(spec_folder) / "settle" / corner / "settle_waves.txt")
        window = [i for i, t in enumerate(time) if SETTLE_READ_START <= t <= SETTLE_READ_START + 38 * PERIOD]
        if len(window) < 2:
            raise DatasheetError(f"settle waves at {corner} do not cover the 1 V read")
        final = line[window[-1]]
        level_axis.plot([(time[i] - SETTLE_READ_START) * 1e6 for i in window], [line[i] for i in window],
                        color=COLOURS[corner], linewidth=1.0, label=f"out, {corner}")
        level_axis.plot([(time[i] - SETTLE_READ_START) * 1e6 for i in window], [ca_out[i] for i in window],
                        color=COLOURS[corner], linewidth=0.6, linestyle="--")
        held = [i for i in window if time[i] >= SETTLE_SAMPLE_START]
        error_axis.semilogy([(time[i] - SETTLE_SAMPLE_START) * 1e9 for i in held],
                            [max(abs(line[i] - final), 1e-7) * 1e3 for i in held],
                            color=COLOURS[corner], linewidth=0.8, label=corner)
    level_axis.set_xlabel("time from the start of the read (us)")
    level_axis.set_ylabel("V")
    level_axis.set_title("1 V read: out (solid), ca_out (dashed)")
    level_axis.legend(fontsize=7)
    error_axis.axhline(1.0, color="black", linewidth=0.6)
    error_axis.axvline(1000, color="black", linewidth=0.6, linestyle=":")
    error_axis.set_xlabel("time from the start of sampling (ns)")
    error_axis.set_ylabel("|out - held level| (mV)")
    error_axis.set_title("settling to 1 mV, limit 1000 ns")
    error_axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def plot_noise(plt, spec_folder, out):
    figure, axis = plt.subplots(figsize=(7.5, 2.8), dpi=100)
    labels = None
    for position, corner in enumerate(CORNERS):
        terms, total = read_noise_terms(Path(spec_folder) / "noise" / corner / "command.log")
        letters = sorted(terms)
        labels = [f"{letter}, {terms[letter][0].split(',')[0]}" for letter in letters] + ["total"]
        heights = [terms[letter][1] for letter in letters] + [total]
        xs = [index + 0.25 * (position - 1) for index in range(len(heights))]
        axis.bar(xs, heights, width=0.25, color=COLOURS[corner], label=corner)
    axis.axhline(800, color="black", linewidth=0.6, linestyle=":")
    axis.set_xticks(range(len(labels)))
    axis.set_xticklabels([textwrap(label) for label in labels], fontsize=6)
    axis.set_ylabel("uV rms at the output")
    axis.set_title("read noise by term, estimate from .noise; total limit 800 uV")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def textwrap(label, width=22):
    words, lines, line = label.split(), [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}".strip()
    return "\n".join(lines + [line])


def plot_dark_offset(plt, values, limits, out):
    grouped = by_corner(need(values, "dark_offset"))
    row = limits["dark_offset"]
    figure, axis = plt.subplots(figsize=(5, 2.8), dpi=100)
    for position, corner in enumerate(CORNERS):
        points = grouped.get(corner)
        if not points:
            raise DatasheetError(f"no dark_offset figures at {corner}")
        axis.plot([position] * len(points), points, "o", color=COLOURS[corner], markersize=4, alpha=0.7)
        mean = sum(points) / len(points)
        axis.plot([position - 0.2, position + 0.2], [mean, mean], color="black", linewidth=1.0)
    for bound in (row["low"], row["high"]):
        axis.axhline(bound, color="black", linewidth=0.6, linestyle=":")
    axis.set_xticks(range(len(CORNERS)))
    axis.set_xticklabels(CORNERS)
    axis.set_xlim(-0.6, len(CORNERS) - 0.4)
    axis.set_ylabel("residual dark offset (mV)")
    axis.set_title("after calibration, nominal and every seed; bar: mean")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def plot_startup(plt, values, limits, out):
    grouped = startup_by_ramp(need(values, "startup"))
    figure, axis = plt.subplots(figsize=(5, 2.8), dpi=100)
    for corner in CORNERS:
        points = grouped.get(corner)
        if not points:
            raise DatasheetError(f"no startup figures at {corner}")
        axis.semilogx([ramp * 1e6 for ramp, _ in points], [time for _, time in points], "o-",
                      color=COLOURS[corner], label=corner, markersize=4)
    axis.axhline(limits["startup"]["high"], color="black", linewidth=0.6, linestyle=":")
    axis.set_xlabel("supply ramp from zero (us)")
    axis.set_ylabel("start-up (us)")
    axis.set_title("bias start-up against supply ramp, limit 20 us")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def plot_crossings(plt, values, limits, crossings, out):
    names = [name for name in limits if name in values]
    if not names:
        raise DatasheetError("the crossings run has no figures of its rows")
    columns = 3
    rows = (len(names) + columns - 1) // columns
    figure, axes = plt.subplots(rows, columns, figsize=(7.5, 2.2 * rows), dpi=100, squeeze=False)
    for axis, name in zip([axis for line in axes for axis in line], names):
        grouped = {}
        for where, value, _unit, _netlist in values[name]:
            grouped.setdefault(where.split()[0], []).append(value)
        row = limits[name]
        places = [place for place in crossings if place in grouped]
        worst_values = [worst(row, [(place, value, "", "") for value in grouped[place]])[1] for place in places]
        axis.plot(range(len(places)), worst_values, "o", color="tab:blue", markersize=5)
        for bound in (row["low"], row["high"]):
            if bound is not None:
                axis.axhline(bound, color="tab:red", linewidth=0.8)
        axis.set_xticks(range(len(places)))
        axis.set_xticklabels([str(crossings.index(place) + 1) for place in places])
        axis.set_xlim(-0.5, len(places) - 0.5)
        axis.set_title(f"{name} ({values[name][0][2]})", fontsize=7)
    for axis in [axis for line in axes for axis in line][len(names):]:
        axis.set_visible(False)
    figure.suptitle("worst figure at each crossing (numbered as in the table); red: limit", fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def crossing_names(path):
    try:
        configuration = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    names = [corner["name"] for corner in configuration.get("corner", [])]
    if not names:
        raise DatasheetError(f"{path}: no corners")
    return names


# the figures' page

def figure_block(image, caption):
    return f".. figure:: {image}\n   :width: 90%\n\n   {caption}\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", required=True, help="build/signoff/lucidcolumn of a signoff run")
    parser.add_argument("--run", required=True, help="that run, as it is to be cited")
    parser.add_argument("--limits", action="append", required=True, help="files of [[spec]] rows")
    parser.add_argument("--crossings", required=True, help="build/signoff/crossings of a crossings run")
    parser.add_argument("--crossings-config", required=True, help="the crossings configuration")
    parser.add_argument("--crossings-run", required=True, help="that run, as it is to be cited")
    parser.add_argument("--linearity", required=True, help="the record of make linearity")
    parser.add_argument("--calibration", required=True, help="the record of make calibration-statistics")
    parser.add_argument("--out", default="doc", help="folder for the PNGs and datasheet_figures.rst")
    args = parser.parse_args(argv)
    if not Path(args.out).is_dir():
        print(f"error: {args.out}: no such folder", file=sys.stderr)
        sys.exit(1)
    scratch = tempfile.TemporaryDirectory()
    out = Path(scratch.name)
    try:
        limits = {}
        for path in args.limits:
            limits.update(read_limits(path))
        spec_folder = Path(args.signoff) / "spec"
        values = read_values(spec_folder / "values.csv")
        crossing_limits = read_limits(args.crossings_config)
        crossings = crossing_names(args.crossings_config)
        crossing_values = read_values(Path(args.crossings) / "spec" / "values.csv")
        plt = pyplot()
        blocks = []

        print("datasheet plots: transfer curve and INL")
        made_by = plot_transfer(plt, args.linearity, out / "transfer_inl.png")
        blocks.append(figure_block("transfer_inl.png",
            f"Transfer curve and INL of the real-number model with the parameters of each corner's block "
            f"simulations, {made_by}."))

        print("datasheet plots: calibration over draws")
        made_by = plot_calibration(plt, args.calibration, out / "calibration_statistics.png")
        blocks.append(figure_block("calibration_statistics.png",
            f"Residual dark offset after the calibration of lc_control around the model, over offset and "
            f"mismatch draws at each corner, {made_by}."))

        print("datasheet plots: settling of a read")
        plot_settling(plt, spec_folder, out / "read_settling.png")
        blocks.append(figure_block("read_settling.png",
            f"A 1 V read of the settle bench at each corner, schematic with the OTAs extracted, {args.run}."))

        print("datasheet plots: noise by term")
        plot_noise(plt, spec_folder, out / "noise_terms.png")
        blocks.append(figure_block("noise_terms.png",
            f"Output noise of a read by term at each corner, an estimate from .noise on the schematic with "
            f"the OTAs extracted, {args.run}."))

        print("datasheet plots: dark offset over seeds")
        plot_dark_offset(plt, values, limits, out / "dark_offset.png")
        blocks.append(figure_block("dark_offset.png",
            f"Residual dark offset after calibration, nominal and ten mismatch seeds at each corner, "
            f"schematic with the OTAs extracted, {args.run}."))

        print("datasheet plots: start-up against supply ramp")
        plot_startup(plt, values, limits, out / "startup.png")
        blocks.append(figure_block("startup.png",
            f"Start-up of the bias block against the supply ramp, schematic, {args.run}."))

        print("datasheet plots: crossings")
        plot_crossings(plt, crossing_values, crossing_limits, crossings, out / "crossings.png")
        legend = ", ".join(f"{index + 1} {name}" for index, name in enumerate(crossings))
        blocks.append(figure_block("crossings.png",
            f"Block benches at the crossings ({legend}), schematic with the OTA extracted, "
            f"{args.crossings_run}."))
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    text = f".. generated by scripts/datasheet_plots.py from {args.run} and {args.crossings_run}\n\n"
    (out / "datasheet_figures.rst").write_text(text + "\n".join(blocks))

    # Replace the old figures only once every new one is drawn
    for path in sorted(out.iterdir()):
        shutil.copy(path, Path(args.out) / path.name)
    scratch.cleanup()
    print(f"datasheet plots: wrote {len(blocks)} figures and {Path(args.out) / 'datasheet_figures.rst'}")


if __name__ == "__main__":
    main(sys.argv[1:])
