import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = "typ_1p20V_25C"
DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
COLOURS = ("black", "tab:red", "tab:blue", "tab:green")


def read(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except FileNotFoundError:
        sys.exit(f"plot_device_study: {path} is missing; run python3 benches/device_study.py first")
    table = {}
    for row in rows:
        key = (row["corner"], row["device"], row["sweep"])
        table.setdefault(key, []).append({name: (value if name in ("corner", "device", "sweep") else float(value)) for name, value in row.items()})
    return table


def corners(table):
    return dict(zip(dict.fromkeys(corner for corner, _, _ in table), COLOURS))


def series(table, corner, device, sweep, figure):
    rows = sorted(table.get((corner, device, sweep), []), key=lambda row: row["l_um"])
    return [row["l_um"] for row in rows], [figure(row) for row in rows]


def threshold(table, path):
    figure, axes = plt.subplots(1, 2, figsize=(7.0, 3.0), sharey=True, layout="constrained")
    for axis, device in zip(axes, DEVICES):
        for corner, colour in corners(table).items():
            lengths, values = series(table, corner, device, "length", lambda row: abs(row["vth_cc_v"]))
            axis.plot(lengths, values, color=colour, label=corner)
            lengths, values = series(table, corner, device, "length", lambda row: abs(row["vth_gm_v"]))
            axis.plot(lengths, values, color=colour, linestyle="--")
        axis.set_title(DEVICES[device], fontsize=9)
        axis.set_xlabel("L (um)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("|VT| (V)")
    figure.suptitle("constant current solid, maximum gm dashed", fontsize=8)
    axes[1].legend(fontsize=7)
    figure.savefig(path, dpi=90, metadata={"Software": None}, pil_kwargs={"optimize": True})


def drive(table, path):
    figure, axes = plt.subplots(1, 3, figsize=(9.0, 3.0), layout="constrained")
    for device, style in (("nmos", "-"), ("pmos", "--")):
        for corner, colour in corners(table).items():
            lengths, values = series(table, corner, device, "length", lambda row: row["ion_ua_per_um"])
            axes[0].plot(lengths, values, color=colour, linestyle=style, label=corner if device == "nmos" else None)
            lengths, values = series(table, corner, device, "length", lambda row: row["delay_ps"])
            axes[2].plot(lengths, values, color=colour, linestyle=style)
        for figure_name, colour in (("ion_ua_per_um", "black"), ("ilow_na_per_um", "tab:orange")):
            lengths, values = series(table, TYPICAL, device, "ratio", lambda row: row[figure_name] * row["w_um"])
            if values:
                label = f"{device}, {'VDD' if figure_name == 'ion_ua_per_um' else '0.2 V'}"
                axes[1].plot(lengths, [value / values[0] for value in values], color=colour, linestyle=style, label=label)
    axes[0].set_ylabel("on current (uA/um)")
    axes[0].set_title("W fixed, nMOS solid, pMOS dashed", fontsize=8)
    axes[0].legend(fontsize=6)
    axes[1].set_yscale("log")
    axes[1].set_ylabel("current over the value at L = 0.13 um", fontsize=8)
    axes[1].set_title(f"W/L = 7, {TYPICAL}", fontsize=8)
    axes[1].legend(fontsize=6)
    axes[2].set_yscale("log")
    axes[2].set_ylabel("Cgg VDD / Ion (ps)")
    axes[2].set_title("intrinsic delay", fontsize=8)
    for axis in axes:
        axis.set_xlabel("L (um)")
        axis.grid(alpha=0.3, which="both")
    figure.savefig(path, dpi=90, metadata={"Software": None}, pil_kwargs={"optimize": True})


def main():
    parser = argparse.ArgumentParser(description="plots of the device study")
    parser.add_argument("--csv", type=Path, default=ROOT / "build" / "device_study" / "results.csv")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    options = parser.parse_args()
    table = read(options.csv)
    threshold(table, options.out / "device_study_threshold.png")
    drive(table, options.out / "device_study_drive.png")


if __name__ == "__main__":
    main()
