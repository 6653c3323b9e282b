# ------------------------------------------------------------------
# plots.py  Datasheet curves from recorded JUNCO runs
# ------------------------------------------------------------------
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

FIGURE = {"figsize": (5.0, 3.2), "dpi": 100}
CORNERS = ("tt", "ss", "ff")


def table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        sys.exit(f"plots: no data file {path}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            sys.exit(f"plots: {path} line {number} has {len(fields)} fields, not {len(names)}")
        for name, field in zip(names, fields):
            columns[name].append(float(field))
    if len(columns[names[0]]) < 2:
        sys.exit(f"plots: {path} holds fewer than two rows")
    return names, columns


def figures(path):
    """name = value lines that a command bench printed."""
    path = Path(path)
    if not path.is_file():
        sys.exit(f"plots: no printout {path}")
    found = {}
    for line in path.read_text().split("\n"):
        match = re.fullmatch(r"([a-z_0-9]+) = ([-+0-9.eE]+)", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def finish(axes, png):
    axes.grid(True, which="both", linewidth=0.3)
    axes.figure.tight_layout()
    axes.figure.savefig(png)


# ------------------------------------------------------------------ response
def response(folder, png):
    _, axes = plt.subplots(**FIGURE)
    for code in (0, 6, 15):
        names, columns = table(Path(folder) / f"response_code{code}.txt")
        frequency = [f / 1e6 for f in columns[names[0]]]
        axes.semilogx(frequency, columns[f"gain_code{code}"], label=f"code {code}")
    axes.set_xlim(0.1, 100)
    axes.set_ylim(-60, 0)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("gain (dB)")
    axes.legend(loc="lower left", fontsize=8)
    finish(axes, png)


# ------------------------------------------------------------------ wake-up
def wake(root, png):
    _, axes = plt.subplots(**FIGURE)
    for corner in CORNERS:
        names, columns = table(Path(root) / corner / "wake.txt")
        time = columns[names[0]]
        vod = columns["vod"]
        enable = columns["ten"][0]
        step = time[1] - time[0]
        omega = 2 * math.pi * 1e6
        envelope = []
        for index in range(1, len(vod) - 1):
            slope = (vod[index + 1] - vod[index - 1]) / (2 * step)
            envelope.append((time[index], math.hypot(vod[index], slope / omega)))
        final = envelope[-1][1]
        axes.plot([(t - enable) * 1e6 for t, _ in envelope], [e / final for _, e in envelope], label=corner)
    axes.axhspan(0.99, 1.01, color="0.85")
    axes.axvline(2.0, color="0.5", linewidth=0.8)
    axes.set_xlim(0, 4)
    axes.set_ylim(0, 1.2)
    axes.set_xlabel("time from enable (us)")
    axes.set_ylabel("envelope / final")
    axes.legend(loc="lower right", fontsize=8)
    finish(axes, png)


# ------------------------------------------------------------------ IM3 against amplitude
def sweep(root, png):
    _, axes = plt.subplots(**FIGURE)
    for corner in CORNERS:
        found = figures(Path(root) / corner / "command.log")
        points = sorted(
            (int(match.group(1)), value)
            for name, value in found.items()
            if (match := re.fullmatch(r"im3_model_(\d+)_dbc", name))
        )
        if not points:
            sys.exit(f"plots: no model IM3 in the {corner} sweep")
        line = axes.plot([p for p, _ in points], [v for _, v in points], marker="o", markersize=3,
                         label=f"model {corner}")
        checks = sorted(
            (int(match.group(1)), value)
            for name, value in found.items()
            if (match := re.fullmatch(r"im3_transistor_(\d+)_dbc", name))
        )
        if "im3_transistor_200_dbc" not in found:
            sys.exit(f"plots: no transistor IM3 at 200 mVpp in the {corner} sweep")
        axes.plot([p for p, _ in checks], [v for _, v in checks], marker="x", linestyle="none",
                  color=line[0].get_color(), label=f"transistors {corner}")
    axes.axhline(-46, color="0.5", linewidth=0.8)
    axes.set_xlabel("tone amplitude (mVpp differential, each)")
    axes.set_ylabel("IM3 (dBc)")
    axes.legend(loc="lower right", fontsize=7, ncol=2)
    finish(axes, png)


if __name__ == "__main__":
    kinds = {"response": response, "wake": wake, "sweep": sweep}
    if len(sys.argv) != 4 or sys.argv[1] not in kinds:
        sys.exit("usage: plots.py response|wake|sweep FOLDER PNG")
    kinds[sys.argv[1]](sys.argv[2], sys.argv[3])
