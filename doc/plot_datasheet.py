import argparse
import csv
import math
import os
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SWEEP_HEADER = ["corner", "setting", "bank", "vtune", "code", "amplitude_mv", "f_lo_ghz", "status", "note"]
CURVES_HEADER = ["corner", "curve", "x", "y"]
STATUSES = ("ok", "outside", "failed")

WINDOW_MV = (350.0, 550.0)
TUNING_CORNERS = ("tt", "slow_cold", "fast_hot")
CALIBRATION_ROWS = ("calibrated_amplitude", "calibrated_amplitude_high_edge", "calibrated_amplitude_mismatch")

SIZE = (6.4, 4.0)      # inches at 100 dpi
DPI = 100


class PlotError(Exception):
    pass


# READERS

def _number(path, line, name, text):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{path}:{line}: {name} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{path}:{line}: {name} {text!r} is not finite")
    return value


def _rows(path, header):
    """Rows of a CSV file as dicts, after any leading '#' lines, with the header checked."""
    try:
        with open(path, newline="") as handle:
            lines = [(number, line) for number, line in enumerate(handle, start=1)
                     if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from error
    if not lines:
        raise PlotError(f"{path}: empty")
    reader = csv.reader(line for _, line in lines)
    found = next(reader)
    if found != header:
        raise PlotError(f"{path}:{lines[0][0]}: header {','.join(found)}, expected {','.join(header)}")
    rows = []
    for (number, _), fields in zip(lines[1:], reader):
        if len(fields) != len(header):
            raise PlotError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        rows.append((number, dict(zip(header, fields))))
    if not rows:
        raise PlotError(f"{path}: no data rows")
    return rows


def read_values(path):
    """Figures that signoff leaves in spec/values.csv."""
    values = []
    for number, row in _rows(path, VALUES_HEADER):
        if not row["row"] or not row["where"]:
            raise PlotError(f"{path}:{number}: row and where must be given")
        row["value"] = _number(path, number, "value", row["value"])
        values.append(row)
    return values


def read_limits(config):
    """Specification rows of a signoff configuration, those of its included files first, by name."""
    limits = {}

    def read(path, chain):
        if path in chain:
            raise PlotError(f"{path}: includes itself")
        try:
            with open(path, "rb") as handle:
                table = tomllib.load(handle)
        except OSError as error:
            raise PlotError(f"{path}: {error.strerror}") from error
        except tomllib.TOMLDecodeError as error:
            raise PlotError(f"{path}: {error}") from error
        include = table.get("include", [])
        for child in [include] if isinstance(include, str) else include:
            read(child, chain + [path])
        for spec in table.get("spec", []):
            if "name" not in spec or ("min" not in spec and "max" not in spec):
                raise PlotError(f"{path}: a spec row needs a name and a min or max")
            limits[spec["name"]] = {
                "min": spec.get("min"), "max": spec.get("max"), "unit": spec.get("unit", ""),
                "stretch": bool(spec.get("stretch", False)),
            }

    read(config, [])
    if not limits:
        raise PlotError(f"{config}: no spec rows")
    return limits


def read_sweep(path):
    """The model sweep's record: one calibration of the model with cal_sar per corner and setting."""
    records = []
    for number, row in _rows(path, SWEEP_HEADER):
        if row["status"] not in STATUSES:
            raise PlotError(f"{path}:{number}: status {row['status']!r} is not one of {', '.join(STATUSES)}")
        bank = _number(path, number, "bank", row["bank"])
        if bank != int(bank) or not 0 <= bank <= 15:
            raise PlotError(f"{path}:{number}: bank {row['bank']} is not 0 to 15")
        row["bank"] = int(bank)
        row["vtune"] = _number(path, number, "vtune", row["vtune"])
        # A failed run leaves its figures empty.
        for name in ("code", "amplitude_mv", "f_lo_ghz"):
            if row[name] == "" and row["status"] == "failed":
                row[name] = None
            else:
                row[name] = _number(path, number, name, row[name])
        if row["code"] is not None and (row["code"] != int(row["code"]) or not 0 <= row["code"] <= 7):
            raise PlotError(f"{path}:{number}: gain code {row['code']:g} is not 0 to 7")
        records.append(row)
    return records


def read_curves(path):
    """The model's curves at each corner, as {(corner, curve): ([x], [y])}."""
    curves = {}
    for number, row in _rows(path, CURVES_HEADER):
        x = _number(path, number, "x", row["x"])
        y = _number(path, number, "y", row["y"])
        points = curves.setdefault((row["corner"], row["curve"]), ([], []))
        if points[0] and x <= points[0][-1]:
            raise PlotError(f"{path}:{number}: x of {row['corner']} {row['curve']} does not increase")
        points[0].append(x)
        points[1].append(y)
    return curves


# WORST FIGURES

def worst(entries, low=None, high=None):
    """The entry whose value lies nearest its limit: the greatest under a max, the least over a
    min, and the one with the smaller margin to either end of a window."""
    if not entries:
        raise PlotError("no figures to choose from")
    if low is None and high is None:
        raise PlotError("a worst figure needs a min or a max")

    def margin(entry):
        value = entry["value"]
        margins = []
        if low is not None:
            margins.append(value - low)
        if high is not None:
            margins.append(high - value)
        return min(margins)

    return min(entries, key=margin)


def _format(value):
    return f"{value:.6g}" if abs(value) >= 1e-3 or value == 0 else f"{value:.2g}"


def _limit_text(limit):
    low, high = limit["min"], limit["max"]
    if low is not None and high is not None:
        return f"{_format(low)} to {_format(high)}"
    return f"at least {_format(low)}" if low is not None else f"at most {_format(high)}"


def worst_table(values, limits):
    """Markdown rows with each specification row's worst figure and where it was taken."""
    lines = ["| Row | Limit | Worst | Unit | Where | Netlist |", "|---|---|---|---|---|---|"]
    for name, limit in limits.items():
        entries = [entry for entry in values if entry["row"] == name]
        label = name + (" (stretch)" if limit["stretch"] else "")
        if not entries:
            lines.append(f"| {label} | {_limit_text(limit)} | not measured | {limit['unit']} | | |")
            continue
        entry = worst(entries, limit["min"], limit["max"])
        lines.append(f"| {label} | {_limit_text(limit)} | {_format(entry['value'])} | {limit['unit']} "
                     f"| {entry['where']} | {entry['netlist']} |")
    return "\n".join(lines)


# PLOTS

def source_note(path):
    """What made a plot's input: its path and its first '#' line, if it has one."""
    try:
        with open(path) as handle:
            first = handle.readline().strip()
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from error
    return f"{path}, " + first.lstrip("# ") if first.startswith("#") else str(path)


def _save(figure, path, source=None):
    figure.tight_layout()
    description = "Generated by doc/plot_datasheet.py" + (f" from {source}" if source else "")
    figure.savefig(path, dpi=DPI, metadata={"Description": description})
    plt.close(figure)
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise PlotError(f"{path}: no image written")
    return path


def _window_band(axes):
    axes.axhspan(*WINDOW_MV, color="tab:green", alpha=0.12, label="350 to 550 mV")


def plot_calibration(values, path, source=None):
    groups = [(name, [entry for entry in values if entry["row"] == name]) for name in CALIBRATION_ROWS]
    groups = [(name, entries) for name, entries in groups if entries]
    if not groups:
        raise PlotError(f"no rows {', '.join(CALIBRATION_ROWS)} among the values")
    figure, axes = plt.subplots(figsize=SIZE)
    _window_band(axes)
    labels, amplitudes = [], []
    for marker, (name, entries) in zip("os^", groups):
        positions = range(len(labels), len(labels) + len(entries))
        axes.plot(list(positions), [entry["value"] for entry in entries], marker, label=name)
        labels += [entry["where"].replace("sample ", "s") for entry in entries]
        amplitudes += [entry["value"] for entry in entries]
    axes.set_xticks(range(len(labels)), labels, rotation=45, ha="right", fontsize=8)
    axes.set_ylabel("Calibrated amplitude at the quad (mV peak)")
    axes.set_ylim(min(300, min(amplitudes) - 20), max(600, max(amplitudes) + 20))
    axes.legend(fontsize=8, loc="lower right")
    axes.grid(alpha=0.3)
    return _save(figure, path, source)


def plot_model_calibration(records, path, source=None):
    corners = []
    for record in records:
        if record["corner"] not in corners:
            corners.append(record["corner"])
    figure, axes = plt.subplots(figsize=SIZE)
    _window_band(axes)
    amplitudes = [WINDOW_MV[0], WINDOW_MV[1]]
    for index, corner in enumerate(corners):
        rows = [record for record in records if record["corner"] == corner]
        spread = {id(record): index + 0.6 * (position / max(1, len(rows) - 1) - 0.5)
                  for position, record in enumerate(rows)}
        for state, colour in (("ok", "tab:blue"), ("outside", "tab:red")):
            chosen = [record for record in rows if record["status"] == state]
            values = [record["amplitude_mv"] for record in chosen]
            axes.plot([spread[id(record)] for record in chosen], values, "o", color=colour, markersize=2.5,
                      label=("inside" if state == "ok" else "outside") if index == 0 else None)
            amplitudes += values
        failed = sum(record["status"] == "failed" for record in rows)
        if failed:
            axes.annotate(f"{failed} failed", (index, WINDOW_MV[0]), ha="center", va="top", fontsize=7,
                          color="tab:red", xytext=(0, -4), textcoords="offset points")
    axes.set_xticks(range(len(corners)), corners, rotation=30, ha="right", fontsize=8)
    axes.set_xlim(-0.6, len(corners) - 0.4)
    axes.set_ylabel("Model, calibrated amplitude (mV peak)")
    axes.set_ylim(min(amplitudes) - 40, max(amplitudes) + 40)
    axes.legend(fontsize=8, loc="lower right")
    axes.grid(alpha=0.3)
    return _save(figure, path, source)


def _curve(curves, corner, name):
    try:
        return curves[(corner, name)]
    except KeyError:
        raise PlotError(f"no curve {name!r} at corner {corner}") from None


def plot_tuning(curves, path, source=None):
    figure, axes = plt.subplots(figsize=SIZE)
    for colour, corner in zip(("tab:blue", "tab:orange", "tab:red"), TUNING_CORNERS):
        for bank in range(16):
            x, y = _curve(curves, corner, f"tuning bank {bank}")
            axes.plot(x, y, color=colour, linewidth=0.9, label=corner if bank == 0 else None)
    axes.axhspan(58.32, 62.64, color="grey", alpha=0.12, label="58.32 to 62.64 GHz")
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("Output frequency (GHz)")
    axes.legend(fontsize=8, loc="upper right")
    axes.grid(alpha=0.3)
    return _save(figure, path, source)


def plot_gain(curves, corners, path, source=None):
    figure, axes = plt.subplots(figsize=SIZE)
    _window_band(axes)
    for corner in corners:
        x, y = _curve(curves, corner, "amplitude")
        axes.plot(x, y, "o-", markersize=3, linewidth=1, label=corner)
    axes.set_xlabel("Gain code")
    axes.set_ylabel("60 GHz amplitude at the quad (mV peak)")
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    return _save(figure, path, source)


def plot_startup(curves, corners, path, source=None):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in corners:
        x, y = _curve(curves, corner, "startup")
        axes.plot(x, y, linewidth=1, label=corner)
    axes.axhline(0.9, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("Time after en (ns)")
    axes.set_ylabel("Envelope over its final value")
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    return _save(figure, path, source)


def corners_of(curves, name):
    corners = []
    for corner, curve in curves:
        if curve == name and corner not in corners:
            corners.append(corner)
    if not corners:
        raise PlotError(f"no curve {name!r} at any corner")
    return corners


# COMMANDS

def main(argv):
    parser = argparse.ArgumentParser(prog="plot_datasheet.py")
    commands = parser.add_subparsers(dest="command", required=True)
    curves = commands.add_parser("curves", help="write the datasheet's PNG curves")
    curves.add_argument("--values", help="values.csv of a signoff run or sim")
    curves.add_argument("--model", help="model_curves.csv of the model sweep")
    curves.add_argument("--sweep", help="model_sweep.csv of the model sweep")
    curves.add_argument("--out", default="doc")
    table = commands.add_parser("table", help="print each row's worst figure as markdown")
    table.add_argument("values")
    table.add_argument("--config", default="signoff/kokako.toml")
    arguments = parser.parse_args(argv[1:])

    try:
        if arguments.command == "table":
            print(worst_table(read_values(arguments.values), read_limits(arguments.config)))
            return 0
        if not (arguments.values or arguments.model or arguments.sweep):
            raise PlotError("give --values, --model or --sweep")
        written = []
        if arguments.values:
            written.append(plot_calibration(read_values(arguments.values),
                                            os.path.join(arguments.out, "calibrated_amplitude.png"),
                                            source_note(arguments.values)))
        if arguments.model:
            model, note = read_curves(arguments.model), source_note(arguments.model)
            written.append(plot_tuning(model, os.path.join(arguments.out, "tuning_curves.png"), note))
            written.append(plot_gain(model, corners_of(model, "amplitude"),
                                     os.path.join(arguments.out, "gain_codes.png"), note))
            written.append(plot_startup(model, corners_of(model, "startup"),
                                        os.path.join(arguments.out, "startup_envelope.png"), note))
        if arguments.sweep:
            written.append(plot_model_calibration(read_sweep(arguments.sweep),
                                                  os.path.join(arguments.out, "model_calibration.png"),
                                                  source_note(arguments.sweep)))
        for path in written:
            print(f"{path}: {os.path.getsize(path)} bytes")
    except PlotError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
