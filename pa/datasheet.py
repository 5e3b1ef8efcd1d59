"""Curves of the datasheet, drawn from the run folders of signoff sim or signoff run."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from . import measure

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
BAND_HZ = (1.2e9, 2.4e9)
SIZE_IN = (5.0, 3.2)
DPI = 100


def run_folder(runs, bench, corner):
    """The one run folder of a bench at a corner under `runs`."""
    runs = Path(runs)
    found = [runs / "spec" / bench / corner] if (runs / "spec" / bench / corner).is_dir() else \
        sorted(path for path in runs.glob(f"*/spec/{bench}/{corner}") if path.is_dir())
    if len(found) != 1:
        raise ValueError(f"{len(found)} run folders of {bench} at {corner} under {runs}, one expected")
    return found[0]


def printed(folder, log):
    """The name = value figures that a deck or post script printed."""
    path = Path(folder) / log
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    pairs = re.findall(r"^(\w+) = (\S+)\s*$", path.read_text(errors="replace"), re.MULTILINE)
    if not pairs:
        raise ValueError(f"{path}: no figures")
    return {name: float(value) for name, value in pairs}


def numbered(figures, pattern):
    """Values of figures named by pattern % 1, pattern % 2, ... up to the first missing one."""
    values = []
    while pattern % (len(values) + 1) in figures:
        values.append(figures[pattern % (len(values) + 1)])
    if not values:
        raise ValueError(f"no figure {pattern % 1}")
    return np.array(values)


def figure(title, xlabel, ylabel):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    fig, axes = pyplot.subplots(figsize=SIZE_IN, dpi=DPI)
    axes.set_title(title, fontsize=10)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.3)
    return fig, axes


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    print(f"wrote {path}")


# curves

def gain(runs, out):
    fig, axes = figure("Gain, antenna against source", "frequency (GHz)", "gain (dB)")
    for corner in CORNERS:
        folder = run_folder(runs, "ac", corner)
        table = measure.read_wrdata(folder / "ac.dat")
        freq = measure.column(table, "frequency", folder / "ac.dat")
        axes.plot(freq / 1e9, measure.column(table, "gain_wide_db", folder / "ac.dat"),
                  color=COLOURS[corner], label=corner)
    axes.axvspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="grey", alpha=0.12)
    axes.legend(fontsize=8)
    save(fig, out / "datasheet_gain.png")


def transfer(runs, out):
    fig, axes = figure("Output against input power at 1.7 GHz", "available input power (dBm)",
                       "antenna power (dBm)")
    for corner in CORNERS:
        figures = printed(run_folder(runs, "p1db", corner), "post.log")
        axes.plot(numbered(figures, "step%d_pin_dbm"), numbered(figures, "step%d_pout_dbm"), "o-",
                  markersize=3, color=COLOURS[corner], label=f"{corner}, P1dB {figures['p1db_dbm']:.2f} dBm")
        axes.axhline(figures["p1db_dbm"], color=COLOURS[corner], linestyle=":", linewidth=0.8)
    axes.legend(fontsize=8)
    save(fig, out / "datasheet_transfer.png")


def band(runs, out):
    from . import model

    fig, axes = figure("P1dB across the band (model)", "frequency (GHz)", "P1dB (dBm)")
    for corner in CORNERS:
        parameters = model.Parameters.load(run_folder(runs, "model", corner) / "model.json")
        freq, p1db = model.p1db_across(parameters)
        axes.plot(np.asarray(freq) / 1e9, p1db, color=COLOURS[corner], label=corner)
    axes.axhline(10, color="black", linestyle="--", linewidth=0.8)
    axes.legend(fontsize=8)
    save(fig, out / "datasheet_p1db_band.png")


def detector(runs, out):
    fig, axes = figure("Detector reading at 1.7 GHz", "antenna power (dBm)", "reading (mV)")
    for corner in CORNERS:
        figures = printed(run_folder(runs, "detector", corner), "post.log")
        axes.semilogy(numbered(figures, "det_pout%d_dbm"), numbered(figures, "det_r%d_mv"), "o-",
                      markersize=3, color=COLOURS[corner], label=corner)
    axes.axvspan(0, 10, color="grey", alpha=0.12)
    axes.legend(fontsize=8)
    save(fig, out / "datasheet_detector.png")


CURVES = {"gain": gain, "transfer": transfer, "band": band, "detector": detector}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m pa.datasheet", description=__doc__)
    parser.add_argument("--runs", type=Path, default=Path("build/signoff"),
                        help="a run's folder, or the folder above the runs of signoff sim")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("curves", nargs="*", help=f"some of {', '.join(CURVES)} (default: all)")
    options = parser.parse_args(arguments)
    unknown = set(options.curves) - set(CURVES)
    if unknown:
        parser.error(f"no curve {', '.join(sorted(unknown))}")
    try:
        for name in options.curves or CURVES:
            CURVES[name](options.runs, options.out)
    except (ValueError, OSError) as error:
        print(f"pa.datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
