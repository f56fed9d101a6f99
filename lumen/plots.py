# ----------------------------------------------------------------------
# plots.py  Datasheet plots from signoff sim runs
# ----------------------------------------------------------------------

import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from .measure import MeasureError
from .raw import read_traces

VDD = 1.8
TEMP = 27
SUMMARY = re.compile(r"^(\w+) (\w+)((?: [\w.]+=[-+0-9.e]+)*): (.*)$")
SUPPLY_CAPTION = ("Transistor simulation, corner {corner}: schematic comparator and bias, "
                  "logic as kit cells, extracted core.")
STARTUP_CAPTION = ("Transistor simulation, corner {corner}: schematic bias, "
                   "loaded by the comparator's mirror gates.")
SETTLING_CAPTION = ("Transistor simulation, corner {corner}: extracted core, schematic "
                    "comparator and bias, idle logic as kit cells.")


# ---- Summary lines -----------------------------------------------------

def read_summary(path, bench):
    """Points and figures of one bench from the output of signoff sim.

    Each point is (where, figures), where holds the swept names and
    figures every printed name, both as floats.
    """
    points = []
    for line in pathlib.Path(path).read_text().splitlines():
        match = SUMMARY.match(line)
        if not match or match.group(1) != bench:
            continue
        where = {"corner": match.group(2)}
        for pair in match.group(3).split():
            name, value = pair.split("=")
            where[name] = float(value)
        figures = {}
        for pair in match.group(4).split(", "):
            name, _, value = pair.partition("=")
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                continue
        points.append((where, figures))
    if not points:
        raise MeasureError(f"{path}: no line of the {bench} bench")
    return points


def figure(point, name):
    where, figures = point
    if name not in figures:
        raise MeasureError(f"{where} printed no {name}")
    return figures[name]


def run_folder(runs, bench, corner, name, value):
    """Run folder of one swept point, spec/BENCH/CORNER_NAME_VALUE."""
    prefix = f"{corner}_{name}_"
    for folder in (pathlib.Path(runs) / "spec" / bench).glob(prefix + "*"):
        try:
            if float(folder.name[len(prefix):]) == value:
                return folder
        except ValueError:
            continue
    raise MeasureError(f"{runs}: no {bench} run at {corner} {name}={value:g}")


def finish(axes_figure, title, text, corner, bottom, path):
    """Title, caption with the view and corner, layout above it, and save."""
    axes_figure.suptitle(title, fontsize=10)
    axes_figure.text(0.5, 0.01, text.format(corner=corner), ha="center", va="bottom", fontsize=7.5)
    axes_figure.tight_layout(rect=(0, bottom, 1, 1))
    axes_figure.savefig(path, dpi=100)
    plt.close(axes_figure)


def header(commands, corner):
    lines = [f"# corner {corner}, made by:"]
    lines += [f"#   {command}" for command in commands]
    return lines


# ---- Supply current ----------------------------------------------------

def supply(arguments):
    points = []
    for log in arguments.logs:
        points += read_summary(log, "convert")
    corner = points[0][0]["corner"]

    rows = []
    for point in points:
        where = point[0]
        rows.append((where.get("vdd", VDD), where.get("temp", TEMP),
                     figure(point, "code"), figure(point, "supply_na")))
    rows.sort()
    by_vdd = sorted((vdd, current) for vdd, temp, _, current in rows if temp == TEMP)
    by_temp = sorted((temp, current) for vdd, temp, _, current in rows if vdd == VDD)
    if len(by_vdd) < 2 or len(by_temp) < 2:
        raise MeasureError("too few points for the supply and temperature sweeps")

    plot, (left, right) = plt.subplots(1, 2, figsize=(7, 3), sharey=True)
    left.plot(*zip(*by_vdd), "o-", color="#28435f")
    left.set_xlabel("Supply (V)")
    left.set_ylabel("Supply current (nA)")
    left.set_title(f"{TEMP} C", fontsize=9)
    right.plot(*zip(*by_temp), "o-", color="#28435f")
    right.set_xlabel("Temperature (C)")
    right.set_title(f"{VDD} V", fontsize=9)
    for axes in (left, right):
        axes.grid(alpha=0.3)
    left.set_ylim(0, 1.2 * max(current for *_, current in rows))
    finish(plot, f"Average supply current while converting 250 pA, {corner}",
           SUPPLY_CAPTION, corner, 0.05, arguments.png)

    lines = header(arguments.command, corner)
    lines.append(f"{'vdd_v':>6} {'temp_c':>7} {'code':>5} {'supply_na':>10}")
    lines += [f"{vdd:6.2f} {temp:7.0f} {code:5.0f} {current:10.3f}"
              for vdd, temp, code, current in rows]
    return lines


# ---- Bias start-up -----------------------------------------------------

def startup(arguments):
    points = read_summary(arguments.log, "startup")
    corner = points[0][0]["corner"]
    points.sort(key=lambda point: point[0]["ramp"])

    plot, panels = plt.subplots(1, len(points), figsize=(7, 3))
    lines = header(arguments.command, corner)
    lines.append(f"{'ramp_s':>7} {'ib_final_na':>12} {'startup_ms':>11}")
    for axes, point in zip(np.atleast_1d(panels), points):
        ramp = point[0]["ramp"]
        delay = figure(point, "startup_ms")
        lines.append(f"{ramp:7g} {figure(point, 'ib_final_na'):12.3f} {delay:11.4f}")

        folder = run_folder(arguments.runs, "startup", corner, "ramp", ramp)
        time, traces = read_traces(folder / "startup.raw", ["v(vdd)", "i(vprobe)"])
        end = min(time[-1], 2 * ramp + 0.2e-3)
        shown = time <= end
        scale, unit = (1e3, "ms") if ramp < 0.1 else (1, "s")
        # log scale, because the injector's overshoot is a hundred times the final current
        current = np.clip(traces["i(vprobe)"][shown] * 1e9, 1e-3, None)
        axes.semilogy(time[shown] * scale, current, color="#28435f")
        axes.set_ylim(1e-3, 1e3)
        axes.axvline(figure(point, "t95") * scale, color="0.4", lw=0.8, ls="--")
        axes.set_xlabel(f"Time ({unit})")
        axes.set_ylabel("Bias current (nA)")
        axes.set_title(f"{ramp * scale:g} {unit} ramp, start-up {delay:.3f} ms", fontsize=9)
        axes.grid(alpha=0.3)
        supply_axes = axes.twinx()
        supply_axes.plot(time[shown] * scale, traces["v(vdd)"][shown], color="#b05a2a", lw=0.8)
        supply_axes.set_ylabel("vdd (V)", color="#b05a2a")

    finish(plot, f"Bias start-up on a supply ramp, {corner}",
           STARTUP_CAPTION, corner, 0.05, arguments.png)
    return lines


# ---- Array settling ----------------------------------------------------

def settling(arguments):
    point = read_summary(arguments.log, "settling")[0]
    corner = point[0]["corner"]
    delay = figure(point, "settle_ms")
    final = figure(point, "idump_final_pa")

    folders = sorted((pathlib.Path(arguments.runs) / "spec" / "settling").glob(f"{corner}*"))
    if len(folders) != 1:
        raise MeasureError(f"expected one settling run at {corner}, found {len(folders)}")
    time, traces = read_traces(folders[0] / "settling.raw", ["v(vdd)", "v(iref)", "i(vdump)"])

    # the legs' drains charge with vdd, so the ramp's spike of tens of nA is clipped
    plot, (upper, lower) = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True)
    upper.plot(time * 1e3, traces["i(vdump)"] * 1e12, color="#28435f")
    upper.axhspan(final * 0.995, final * 1.005, color="#28435f", alpha=0.15, lw=0)
    upper.set_ylim(-0.1 * final, 1.3 * final)
    upper.set_ylabel("Legs into dump (pA)")
    upper.set_title(f"within 0.5 % of {final:.0f} pA {delay:.1f} ms after vdd "
                    f"reaches 95 %", fontsize=9)
    for axes in (upper, lower):
        axes.axvline(figure(point, "t95") * 1e3 + delay, color="0.4", lw=0.8, ls="--")
    lower.set_xlim(0, min(time[-1] * 1e3, max(20, 2.5 * delay)))
    lower.plot(time * 1e3, traces["v(vdd)"], color="#b05a2a", label="vdd")
    lower.plot(time * 1e3, traces["v(iref)"], color="#28435f", label="iref (shared gate)")
    lower.set_ylabel("Voltage (V)")
    lower.set_xlabel("Time (ms)")
    lower.legend(fontsize=7.5, loc="center right")
    for axes in (upper, lower):
        axes.grid(alpha=0.3)

    finish(plot, f"Array settling after power-up, 0.1 ms ramp, {corner}",
           SETTLING_CAPTION, corner, 0.04, arguments.png)

    lines = header(arguments.command, corner)
    lines.append(f"{'idump_final_pa':>14} {'settle_ms':>10}")
    lines.append(f"{final:14.2f} {delay:10.2f}")
    return lines


# ---- Command line ------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(prog="python3 -m lumen.plots")
    plots = parser.add_subparsers(dest="plot", required=True)

    supply_parser = plots.add_parser("supply")
    supply_parser.add_argument("logs", nargs="+")
    supply_parser.set_defaults(draw=supply)

    for name, draw in (("startup", startup), ("settling", settling)):
        run_parser = plots.add_parser(name)
        run_parser.add_argument("log")
        run_parser.add_argument("runs")
        run_parser.set_defaults(draw=draw)

    for sub in plots.choices.values():
        sub.add_argument("--png", required=True)
        sub.add_argument("--command", action="append", default=[])

    arguments = parser.parse_args()
    print("\n".join(arguments.draw(arguments)))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
