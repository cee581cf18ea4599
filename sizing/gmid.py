#!/usr/bin/env python3
"""gm/ID, transit frequency, on-resistance and FO4 delay tables of the lv devices.

Run from the project root: python3 sizing/gmid.py
Writes build/sizing/CORNER/{nmos,pmos}.csv, build/sizing/delay.csv and
doc/figures/gmid_*.png.
"""

import math
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "sizing/gmid.toml"
CORNERS = ["tt", "slow", "fast"]
LENGTHS = [0.13, 0.26, 0.5, 1.0, 2.0]
WIDTH_UM = 1.0
RON_VDS = 0.01
AC_FREQUENCY = 1e6
OUTPUT = ROOT / "build" / "sizing"
FIGURES = ROOT / "doc" / "figures"


def simulate(bench, corner):
    result = subprocess.run(
        ["signoff", "sim", CONFIG, bench, "--corner", corner],
        cwd=ROOT, capture_output=True, text=True)
    folder = ROOT / "build" / "signoff" / f"gmid.sim.{bench}" / "spec" / bench / corner
    log = folder / "run.log"
    text = log.read_text() if log.exists() else ""
    if result.returncode != 0 or "Error" in text or "error:" in text:
        sys.exit(f"{bench} at {corner} failed:\n{result.stdout}{result.stderr}")
    return folder, text


def figure(text, name):
    match = re.search(rf"^{name} = (\S+)", text, re.MULTILINE)
    if not match:
        sys.exit(f"{name} missing from the log")
    return float(match.group(1))


def device_tables(folder):
    # dc.txt: sweep, then drain currents of nmos 1-5, pmos 1-5, nmos switches 1-5, pmos switches 1-5
    dc = np.loadtxt(folder / "dc.txt", skiprows=1)
    # points.txt: frequency, vgs, ac drain current of nmos 1-5, gate charge terms, then pmos
    ac = np.loadtxt(folder / "points.txt", skiprows=1)
    if dc.shape[0] != ac.shape[0] or not np.allclose(dc[:, 0], ac[:, 1], atol=1e-6):
        sys.exit(f"dc and ac grids differ in {folder}")
    vgs = dc[:, 0]
    tables = {}
    for index, device in enumerate(["nmos", "pmos"]):
        rows = []
        for k, length in enumerate(LENGTHS):
            drain = np.abs(dc[:, 1 + 5 * index + k])
            switch = np.abs(dc[:, 11 + 5 * index + k])
            gm = np.abs(ac[:, 2 + 10 * index + k])
            cgg = np.abs(ac[:, 7 + 10 * index + k])
            id_per_w = drain / WIDTH_UM
            gm_over_id = gm / np.maximum(drain, 1e-18)
            ft = gm / (2 * math.pi * cgg)
            with np.errstate(divide="ignore"):
                ron = np.where(switch > 0, RON_VDS / switch * WIDTH_UM, np.inf)
            for row in zip(vgs, id_per_w, gm_over_id, ft, ron):
                rows.append((length,) + row)
        tables[device] = np.array(rows)
    return tables


def write_table(path, table):
    header = "l_um,vgs,id_per_w,gm_over_id,ft,ron_ohm_um"
    lines = [header]
    for l_um, vgs, id_per_w, gm_over_id, ft, ron in table:
        lines.append(f"{l_um:g},{vgs:.4f},{id_per_w:.5e},{gm_over_id:.4f},{ft:.5e},{ron:.5e}")
    path.write_text("\n".join(lines) + "\n")


def plot(all_tables):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colours = {"tt": "tab:green", "slow": "tab:blue", "fast": "tab:red"}
    styles = {0.13: "-", 1.0: "--"}

    def pair(x, y, keep, logx, title, xlabel, ylabel, name):
        """One panel per device, a line per corner and length, columns x against y."""
        figure_pair, axes = plt.subplots(1, 2, figsize=(8, 3.4), sharey=True)
        for axis, device in zip(axes, ["nmos", "pmos"]):
            draw = axis.semilogx if logx else axis.semilogy
            for corner in CORNERS:
                table = all_tables[corner][device]
                for length, style in styles.items():
                    part = table[np.isclose(table[:, 0], length)]
                    part = part[keep(part)]
                    draw(part[:, x], part[:, y], style, color=colours[corner],
                         linewidth=1, label=f"{corner}, L={length:g}u")
            axis.set_title(f"sg13_lv_{device}, {title}")
            axis.set_xlabel(xlabel)
            axis.grid(True, which="both", linewidth=0.3)
        axes[0].set_ylabel(ylabel)
        axes[1].legend(fontsize=6, ncol=2)
        figure_pair.tight_layout()
        figure_pair.savefig(FIGURES / name, dpi=80)

    pair(2, 3, lambda part: part[:, 2] > 1e-9, True, "|VDS| = vdd/2",
         "ID/W (A/um)", "gm/ID (1/V)", "gmid_gm_over_id.png")
    pair(1, 5, lambda part: part[:, 1] >= 0.3, False, "|VDS| = 10 mV",
         "|VGS| (V)", "Ron W (ohm um)", "gmid_ron.png")


def main():
    FIGURES.mkdir(parents=True, exist_ok=True)
    all_tables = {}
    delays = ["corner,tpd_ps,tphl_ps,tplh_ps"]

    for corner in CORNERS:
        folder, _ = simulate("gmid", corner)
        tables = device_tables(folder)
        (OUTPUT / corner).mkdir(parents=True, exist_ok=True)
        for device, table in tables.items():
            write_table(OUTPUT / corner / f"{device}.csv", table)
        all_tables[corner] = tables

        _, text = simulate("fo4", corner)
        values = [figure(text, name) for name in ("tpd_ps", "tphl_ps", "tplh_ps")]
        delays.append(f"{corner}," + ",".join(f"{value:.2f}" for value in values))
        print(f"{corner}: fo4 tpd {values[0]:.1f} ps")

    (OUTPUT / "delay.csv").write_text("\n".join(delays) + "\n")
    plot(all_tables)


if __name__ == "__main__":
    main()
