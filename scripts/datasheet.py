"""Datasheet curves"""

import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from ciestor import blockrun, snm  # noqa: E402

CONFIG = "signoff/ciestor.toml"
OUT = ROOT / "build" / "datasheet"
DOC = ROOT / "doc"
SUPPLIES = (1.62, 1.71, 1.8, 1.89, 1.98)
TEMPERATURES = (0, 27, 37, 50, 70)
# The sleep current's operating point at tt and 50 C, with VDDP at 0 V and gmin at 1e-16, stayed in
# true gmin stepping for over 15 minutes, so that curve leaves 50 C out
SLEEP_TEMPERATURES = (0, 27, 37, 70)

# At most two runs at once, each an extracted macro run of about 3 GB
JOBS = 2


def simulate(bench, corner, at=None, samples=None):
    """Run one bench through the sign-off into its own folder and return the bench's run folders."""
    out = OUT / bench
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", str(JOBS), "--out", str(out)]
    if at:
        command += ["--at", at]
    if samples is not None:
        command += ["--samples", str(samples)]
    print("running", " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT)
    if result.returncode != 0:
        raise SystemExit(f"{bench} failed at {corner}")
    folders = sorted(path for path in (out / "spec" / bench).iterdir() if path.is_dir())
    if not folders:
        raise SystemExit(f"{bench} left no run folder under {out}")
    return folders


def logged(folder, names):
    """Figures that a run printed, from its deck, post script or command log."""
    found = {}
    for log in ("run.log", "post.log", "command.log"):
        if (folder / log).is_file():
            found.update(blockrun.figures((folder / log).read_text(errors="replace")))
    missing = [name for name in names if name not in found]
    if missing:
        raise SystemExit(f"{folder} printed no {', '.join(missing)}")
    return [found[name] for name in names]


def setting(folder, name):
    """The value of one --at setting from a run folder's name, such as tt_vdd_1.8."""
    parts = folder.name.split("_")
    if name not in parts:
        raise SystemExit(f"{folder} names no {name}")
    return float(parts[parts.index(name) + 1])


def save(figure, name):
    path = DOC / name
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path} ({path.stat().st_size} bytes)")


def read_access_plot():
    folders = simulate("access", "tt", at="vdd=" + ",".join(f"{vdd:g}" for vdd in SUPPLIES))
    points = sorted((setting(folder, "vdd"), logged(folder, ["read_ns"])[0]) for folder in folders)
    for vdd, read in points:
        print(f"read access at tt, {vdd:g} V: {read:.3f} ns")
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.plot([vdd for vdd, _ in points], [read for _, read in points], "o-")
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("read access (ns)")
    axes.set_title("Read of 0 at row 15, column 15, tt 27 °C, extracted array", fontsize=9)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    save(figure, "read_access_vdd.png")


def temperature_plot(bench, labels, ylabel, title, name, temperatures=TEMPERATURES):
    """Array and periphery current of one bench against temperature at tt, on a log scale."""
    folders = simulate(bench, "tt", at="temp=" + ",".join(str(temp) for temp in temperatures))
    points = sorted((setting(folder, "temp"), *logged(folder, ["array_na", "periphery_na"])) for folder in folders)
    for temp, array, periphery in points:
        print(f"{bench} at tt 1.8 V, {temp:g} C: array {array:.3f} nA, periphery {periphery:.3f} nA")
    temps = [point[0] for point in points]
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.semilogy(temps, [point[1] for point in points], "o-", label=labels[0])
    axes.semilogy(temps, [point[2] for point in points], "s-", label=labels[1])
    axes.set_xlabel("temperature (°C)")
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    save(figure, name)


def standby_plot():
    temperature_plot("idle", ("array", "periphery"), "idle current (nA)",
                     "Whole macro idle, CLK low, tt 1.8 V, extracted array", "standby_temperature.png")


def sleep_plot():
    temperature_plot("sleep_current", ("array", "periphery and header"), "sleep current (nA)",
                     "Whole macro in sleep, VDDP at VSS, tt 1.8 V, extracted array", "sleep_temperature.png",
                     SLEEP_TEMPERATURES)


def butterfly_plot():
    folders = simulate("snm", "tt", samples=0)
    sweep, q_out, qb_out = snm.read_curves(folders[0] / snm.DATA_FILE)
    figure, axes = plt.subplots(figsize=(3.6, 3.6))
    axes.plot(q_out, sweep, label="Q driven from QB")
    axes.plot(sweep, qb_out, label="QB driven from Q")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_title("Hold butterfly, tt 27 °C, schematic", fontsize=9)
    axes.set_aspect("equal")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    save(figure, "butterfly.png")


def main():
    DOC.mkdir(exist_ok=True)
    plots = {"access": read_access_plot, "standby": standby_plot, "sleep": sleep_plot, "butterfly": butterfly_plot}
    chosen = sys.argv[1:] or list(plots)
    unknown = [name for name in chosen if name not in plots]
    if unknown:
        raise SystemExit(f"unknown plot {unknown[0]}; choose from {', '.join(plots)}")
    for name in chosen:
        plots[name]()


if __name__ == "__main__":
    main()
