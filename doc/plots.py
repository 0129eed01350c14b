# ============================================================================
# plots.py   makes the committed PNGs of the datasheet
# ============================================================================

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ammeter import trim  # noqa: E402

RECORD      = ROOT / "doc" / "records" / "transfer.md"
MODEL       = ROOT / "doc" / "records" / "model.md"
TRANSFER    = ROOT / "doc" / "transfer.png"
TRIM_GAIN   = ROOT / "doc" / "trim_gain.png"
NOISE       = ROOT / "doc" / "noise_cdl.png"
FULL_SCALE  = 20.0
INL_LIMIT   = 0.2
WINDOW_US   = 100.0
COLOURS     = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:green"}
MARKERS     = {"20p": "o", "1n": "s"}


# The noise bench at tt on the extracted core, in the .ci/run of the
# revision that the datasheet names. It includes the hold buffer and the
# CMFB, which the model's table leaves out.
NOISE_BENCH_20P_PA = 7.63


def tables(path, least=3):
    """Every markdown table of a record, as lists of cell rows without the rule."""
    found, rows = [], []
    for line in path.read_text().splitlines() + [""]:
        if line.startswith("|"):
            rows.append([cell.strip() for cell in line.strip("|").split("|")])
        elif rows:
            found.append([rows[0]] + rows[2:])
            rows = []
    if len(found) < least:
        sys.exit(f"{path}: expected at least {least} tables, found {len(found)}")
    return found


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    print(f"wrote {path.relative_to(ROOT)} ({path.stat().st_size // 1024} kB)")


# ----------------------------------------------------------------------------
# Transfer and INL
# ----------------------------------------------------------------------------

def plot_transfer(points, fits):
    header, rows = points[0], points[1:]
    corners = [name.split()[0] for name in header[1:]]
    currents = [float(row[0]) for row in rows]
    fit = {row[0]: (float(row[1]), float(row[2])) for row in fits[1:]}

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    order = sorted(range(len(currents)), key=currents.__getitem__)
    for column, corner in enumerate(corners, 1):
        outputs = [float(row[column]) for row in rows]
        gain, intercept = fit[corner]
        residual = [(v - (gain * i + intercept)) / gain / FULL_SCALE * 100.0
                    for i, v in zip(currents, outputs)]
        left.plot([currents[k] for k in order], [outputs[k] for k in order], "o-",
                  color=COLOURS.get(corner), markersize=3, label=corner)
        right.plot([currents[k] for k in order], [residual[k] for k in order], "o-",
                   color=COLOURS.get(corner), markersize=3, label=corner)

    left.set_xlabel("input current (nA)")
    left.set_ylabel("V1 - V0 (mV)")
    left.set_title("Transfer at code 32")
    left.grid(alpha=0.3)
    left.legend(fontsize=8)

    for limit in (-INL_LIMIT, INL_LIMIT):
        right.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    right.set_xlabel("input current (nA)")
    right.set_ylabel("deviation from fit (% of 20 nA)")
    right.set_title("INL")
    right.set_ylim(-1.5 * INL_LIMIT, 1.5 * INL_LIMIT)
    right.grid(alpha=0.3)
    save(figure, TRANSFER)


# ----------------------------------------------------------------------------
# Gain against trim code
# ----------------------------------------------------------------------------

def plot_trim(trims):
    codes = list(range(trim.CODES))
    law = [WINDOW_US / trim.feedback_pf(code) for code in codes]

    figure, axes = plt.subplots(figsize=(7, 3.4))
    axes.plot(codes, law, color="black", linewidth=1, label="drawn law")
    axes.axhline(trim.TARGET_MOHM, color="grey", linestyle="--", linewidth=0.8)

    shown = set()
    for row in trims[1:]:
        run, code, gain, picked = row[0], int(row[1]), float(row[4]), row[5] == "yes"
        corner, cel = run.split("_cel_")
        label = f"{corner}, {cel[:-1]} {cel[-1]}F" if (corner, cel) not in shown else None
        shown.add((corner, cel))
        axes.plot(code, gain, MARKERS.get(cel, "^"), color=COLOURS.get(corner),
                  markerfacecolor=COLOURS.get(corner) if picked else "none",
                  markersize=5, label=label)

    axes.set_xlabel("trim code")
    axes.set_ylabel("gain (MOhm)")
    axes.set_title("Gain against trim code (filled: code picked)")
    axes.set_xlim(0, trim.CODES - 1)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1.0))
    save(figure, TRIM_GAIN)


# ----------------------------------------------------------------------------
# Noise against the double layer
# ----------------------------------------------------------------------------

def plot_noise(sweep):
    header, rows = sweep[0], sweep[1:]
    if header[:6] != ["C_dl", "Total", "Electrode", "Amplifier", "Plate node", "Sampled"]:
        sys.exit(f"{MODEL}: unexpected columns of the C_dl table: {header}")
    cdl = [float(row[0].split()[0]) for row in rows]

    figure, axes = plt.subplots(figsize=(6, 3.6))
    for column, style in ((1, "k-"), (2, "--"), (3, "--"), (4, ":"), (5, ":")):
        values = [float(row[column].split()[0]) for row in rows]
        axes.loglog(cdl, values, style, linewidth=1.6 if column == 1 else 1,
                    label=f"model, {header[column].lower()}")
    axes.loglog([20.0], [NOISE_BENCH_20P_PA], "o", color="tab:red",
                label="noise bench, 20 pF (with buffer)")
    axes.axhline(10.0, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("C_dl (pF), R = 100 kOhm")
    axes.set_ylabel("input noise per sample (pA rms)")
    axes.set_title("Noise against the double layer at tt, code 32")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7)
    save(figure, NOISE)


def main():
    for path, task in ((RECORD, "make transfer"), (MODEL, "make model-records")):
        if not path.is_file():
            sys.exit(f"{path} is missing; run {task} first")
    points, fits, trims = tables(RECORD)[:3]
    plot_transfer(points, fits)
    plot_trim(trims)
    plot_noise(tables(MODEL, least=2)[1])


if __name__ == "__main__":
    main()
