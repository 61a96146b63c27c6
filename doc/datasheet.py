import argparse
import csv
import io
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from matplotlib.lines import Line2D
from PIL import Image, PngImagePlugin

from rfmeasure import MeasureError, read_wrdata
from rfmeasure import noise, sparam
from rfmeasure.band import band_mask

ROOT = Path(__file__).resolve().parent.parent
BAND_GHZ = (3.1, 10.6)
HEADER = ["row", "where", "value", "unit", "netlist"]
SAMPLED = re.compile(r"(\w+), (\S+) of (\d+) samples")
COLOURS = ["black", "tab:blue", "tab:red", "tab:cyan", "tab:orange", "tab:green", "tab:purple"]
DPI = 100


def fail(message):
    raise MeasureError(message)


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# configuration and values

def read_config(path):
    try:
        config = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        fail(f"cannot read the configuration {path}: {error}")
    includes = config.get("include", [])
    parts = []
    for name in [includes] if isinstance(includes, str) else includes:
        try:
            parts.append(tomllib.loads((ROOT / name).read_text()))
        except (OSError, tomllib.TOMLDecodeError) as error:
            fail(f"cannot read {name}, included by {path}: {error}")
    parts.append(config)
    corners = [corner["name"] for part in parts for corner in part.get("corner", [])]
    rows = [spec for part in parts for spec in part.get("spec", [])]
    if not corners or not rows:
        fail(f"{path} and its includes list no corner or no spec row")
    return corners, rows


def read_values(path, rows, corners):
    if not path.is_file():
        fail(f"{path} not found, so the run did not finish")
    with path.open(newline="") as file:
        lines = list(csv.reader(file))
    if not lines or lines[0] != HEADER:
        fail(f"{path}, line 1: the header is not {','.join(HEADER)}")

    units = {row["name"]: row.get("unit", "") for row in rows}
    values, samples = {}, {}
    for number, fields in enumerate(lines[1:], start=2):
        where = f"{path}, line {number}"
        if len(fields) != len(HEADER):
            fail(f"{where}: {len(fields)} fields where {len(HEADER)} are expected")
        name, place, text, unit, _ = fields
        if name not in units:
            fail(f"{where}: no spec row is named {name!r}")
        try:
            value = float(text)
        except ValueError:
            fail(f"{where}: value {text!r} is not a number")
        if not math.isfinite(value):
            fail(f"{where}: value {text!r} is not finite")
        if unit != units[name]:
            fail(f"{where}: unit {unit!r} where the row {name} has {units[name]!r}")

        sampled = SAMPLED.fullmatch(place)
        corner = sampled[1] if sampled else place
        if corner not in corners:
            fail(f"{where}: {place!r} is neither a corner nor a sampled corner")
        if corner in values.setdefault(name, {}):
            fail(f"{where}: a second value of {name} at {corner}")
        values[name][corner] = value
        if sampled:
            samples[name] = (sampled[2], int(sampled[3]))
    return values, samples


# table

def number(value):
    text = f"{value:.4g}"
    return f"{value:.6f}".rstrip("0") if "e" in text else text


def limit_text(spec, scale):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{number(low * scale)} to {number(high * scale)}"
    if low is not None:
        return f"at least {number(low * scale)}"
    return f"at most {number(high * scale)}"


def holds(spec, value):
    return spec.get("min", -math.inf) <= value <= spec.get("max", math.inf)


def characteristic(spec, measured, sampled, corners):
    """Cells of one table line: parameter, unit, limit, min, typ, max, corners, status, source."""
    scale, unit = 1, spec.get("unit", "")
    expected = spec.get("corners", ["tt"] if "samples" in spec else corners)
    stray = sorted(set(measured) - set(expected))
    if stray:
        fail(f"row {spec['name']} has values at {', '.join(stray)}, where it does not run")

    if sampled:
        statistic, count = sampled
        if statistic == "sigma/mean" and not unit:
            scale, unit = 100, "%"
        reach = f"{', '.join(expected)}, {count} samples"
    elif expected == ["tt"]:
        reach = "tt only"
    elif expected == corners:
        reach = f"{len(corners)} corners"
    else:
        reach = ", ".join(expected)
    missing = [corner for corner in expected if corner not in measured]
    if measured and missing:
        reach += f" ({', '.join(missing)} not measured)"

    low = typical = high = ""
    if not measured:
        typical = status = "not measured"
    else:
        found = [measured[corner] for corner in expected if corner in measured]
        if "tt" in measured:
            typical = number(measured["tt"] * scale)
        if len(expected) > 1:
            low, high = number(min(found) * scale), number(max(found) * scale)
        status = "met" if all(holds(spec, value) for value in found) else "missed"
    if spec.get("stretch"):
        status += " (stretch)"

    source = "model" if spec["figure"].split(".")[0] == "model" else "extracted core"
    about = spec.get("about", spec["name"])
    return [about, unit, limit_text(spec, scale), low, typical, high, reach, status, source]


def write_table(path, run, rows, values, samples, corners):
    heading = ["parameter", "unit", "limit", "min", "typ", "max", "corners", "status", "source"]
    lines = [f".. Generated by doc/datasheet.py from the run folder {run}. Do not edit by hand.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "   :widths: 34 6 10 7 7 7 12 10 10",
             ""]
    table = [heading] + [characteristic(spec, values.get(spec["name"], {}), samples.get(spec["name"]), corners)
                         for spec in rows]
    for cells in table:
        for index, cell in enumerate(cells):
            lead = "   * -" if index == 0 else "     -"
            lines.append(f"{lead} {cell}".rstrip())
    path.write_text("\n".join(lines) + "\n")


# curves

def read_run(run, corners):
    spec = run / "spec"
    curves = {}
    for corner in corners:
        network = sparam.read_network(spec / "sparam" / corner)
        frequency, factor = noise.noise_factor(spec / "noise" / corner)
        transients = {}
        for bench in ("startup", "enable"):
            time, (supply, current) = read_wrdata(
                spec / bench / corner / f"{bench}_currents.txt", 2, complex_values=False, scale="time")
            transients[bench] = (time, supply, current)
        curves[corner] = {"network": network, "noise": (frequency, factor), **transients}
    return curves


def write_png(picture, path):
    """Save as a 256-colour palette PNG, keeping the text chunks."""
    text = PngImagePlugin.PngInfo()
    for key, value in picture.text.items():
        text.add_text(key, value)
    picture.convert("RGB").quantize(colors=256).save(path, optimize=True, pnginfo=text)


def save(figure, path, run):
    # the palette takes the files to a third of their size with no visible change
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI, metadata={
        "Software": "doc/datasheet.py",
        "Source": run,
        "Comment": f"Generated by doc/datasheet.py from the run folder {run}. Do not edit."})
    plt.close(figure)
    with Image.open(buffer) as picture:
        write_png(picture, path)


def band(axes):
    for axis in np.atleast_1d(axes):
        axis.axvspan(*BAND_GHZ, color="0.9", zorder=0)
        axis.grid(True, color="0.8", linewidth=0.5)


def corner_lines(axis, x, curves, pick, **style):
    for colour, (corner, curve) in zip(COLOURS, curves.items()):
        axis.plot(x(curve), pick(curve), color=colour, linewidth=1, label=corner, **style)


def db(values):
    return 20 * np.log10(np.abs(values))


def plot_sparameters(path, run, curves):
    figure, (gain, match) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    ghz = lambda curve: curve["network"].f / 1e9
    corner_lines(gain, ghz, curves, lambda curve: db(curve["network"].s[:, 1, 0]))
    corner_lines(match, ghz, curves, lambda curve: db(curve["network"].s[:, 0, 0]))
    for colour, curve in zip(COLOURS, curves.values()):
        match.plot(ghz(curve), db(curve["network"].s[:, 1, 1]), color=colour, linewidth=1, linestyle="--")
    band((gain, match))
    gain.set_ylabel("S21 (dB)")
    gain.legend(fontsize=8, ncol=3)
    match.set_ylabel("S11, S22 (dB)")
    match.set_xlabel("frequency (GHz)")
    match.set_xlim(0.5, 20)
    match.legend(handles=[Line2D([], [], color="0.3", label="S11"),
                          Line2D([], [], color="0.3", linestyle="--", label="S22")], fontsize=8)
    figure.tight_layout()
    save(figure, path, run)


def plot_noise(path, run, curves):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    corner_lines(axis, lambda curve: curve["noise"][0] / 1e9, curves,
                 lambda curve: 10 * np.log10(curve["noise"][1]))
    band(axis)
    axis.set_xlim(2.5, 11.2)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("noise figure (dB)")
    axis.legend(fontsize=8, ncol=3)
    figure.tight_layout()
    save(figure, path, run)


def plot_stability(path, run, curves):
    figure, (rollett, edwards) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    ghz = lambda curve: curve["network"].f / 1e9
    corner_lines(rollett, ghz, curves, lambda curve: curve["network"].stability)
    corner_lines(edwards, ghz, curves, lambda curve: sparam.mu_factor(curve["network"]))
    band((rollett, edwards))
    rollett.set_yscale("log")
    rollett.set_ylabel("K")
    rollett.legend(fontsize=8, ncol=3)
    edwards.set_ylabel("mu")
    edwards.set_xlabel("frequency (GHz)")
    edwards.set_xlim(0, 30)
    figure.tight_layout()
    save(figure, path, run)


def plot_group_delay(path, run, curves):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    low, high = (edge * 1e9 for edge in BAND_GHZ)
    for colour, (corner, curve) in zip(COLOURS, curves.items()):
        network = curve["network"]
        delay = sparam.group_delay(network.f, network.s[:, 1, 0], low, high)
        inside = band_mask(network.f, low, high)
        axis.plot(network.f[inside] / 1e9, delay * 1e12, color=colour, linewidth=1, label=corner)
    band(axis)
    axis.set_xlim(2.5, 11.2)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("group delay of S21 (ps)")
    axis.legend(fontsize=8, ncol=3)
    figure.tight_layout()
    save(figure, path, run)


def plot_transient(path, run, curves, bench):
    figure, (supply, input_stage) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    microseconds = lambda curve: curve[bench][0] * 1e6
    corner_lines(supply, microseconds, curves, lambda curve: curve[bench][1] * 1e3)
    corner_lines(input_stage, microseconds, curves, lambda curve: curve[bench][2] * 1e3)
    for axis in (supply, input_stage):
        axis.grid(True, color="0.8", linewidth=0.5)
    supply.set_ylabel("supply current (mA)")
    supply.legend(fontsize=8, ncol=3)
    input_stage.set_ylabel("input-stage current (mA)")
    input_stage.set_xlabel("time (us)")
    input_stage.set_xlim(0, microseconds(next(iter(curves.values())))[-1])
    figure.tight_layout()
    save(figure, path, run)


def copy_layout(path, run):
    source = ROOT / "doc" / "core_layout.png"
    if not source.is_file():
        fail(f"{source} not found, run make layout-plot")
    # KLayout draws with fewer than 256 colours, so the palette copy is exact
    with Image.open(source) as picture:
        picture.text.update({
            "Software": "doc/datasheet.py",
            "Source": f"{shown(source)}, for the run folder {run}",
            "Comment": f"Copied by doc/datasheet.py from {shown(source)} (made by layout/plot.py) "
                       f"for the run folder {run}. Do not edit."})
        write_png(picture, path)


def write_touchstone(folder, run, curves):
    folder.mkdir(parents=True, exist_ok=True)
    for corner, curve in curves.items():
        network = curve["network"].copy()
        network.frequency.unit = "ghz"
        network.comments = (f"biora at the {corner} corner, 50 ohm ports, from the sparam bench "
                            f"of the run folder {run} (core extracted, stage 2, buffer and coils schematic)")
        network.write_touchstone(filename=f"biora_{corner}", dir=folder, skrf_comment=False,
                                 format_spec_A="{:.9g}", format_spec_B="{:.9g}", format_spec_freq="{:.9g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/datasheet.py",
                                     description="Datasheet table, plots and Touchstone files of a sign-off run.")
    parser.add_argument("run", nargs="?", default=str(ROOT / "build" / "signoff" / "biora"),
                        help="run folder of signoff run signoff/biora.toml (default: build/signoff/biora)")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "biora.toml"))
    parser.add_argument("--doc", default=str(ROOT / "doc"), help="folder of characteristics.rst and datasheet/")
    parser.add_argument("--touchstone", default=str(ROOT / "build" / "touchstone"))
    args = parser.parse_args(argv)

    run = Path(args.run)
    try:
        if not run.is_dir():
            fail(f"run folder {run} not found; it is made by signoff run signoff/biora.toml")
        corners, rows = read_config(args.config)
        values, samples = read_values(run / "spec" / "values.csv", rows, corners)
        curves = read_run(run, corners)

        name = shown(run)
        doc = Path(args.doc)
        plots = doc / "datasheet"
        plots.mkdir(parents=True, exist_ok=True)
        write_table(doc / "characteristics.rst", name, rows, values, samples, corners)
        plot_sparameters(plots / "sparameters.png", name, curves)
        plot_noise(plots / "noise_figure.png", name, curves)
        plot_stability(plots / "stability.png", name, curves)
        plot_group_delay(plots / "group_delay.png", name, curves)
        plot_transient(plots / "startup.png", name, curves, "startup")
        plot_transient(plots / "enable.png", name, curves, "enable")
        copy_layout(plots / "core_layout.png", name)
        write_touchstone(Path(args.touchstone), name, curves)
    except MeasureError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {shown(doc / 'characteristics.rst')}, {len(list(plots.glob('*.png')))} plots "
          f"in {shown(plots)} and {len(corners)} Touchstone files in {shown(args.touchstone)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
