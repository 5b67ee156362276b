"""Run the Ciestor crossings."""

import argparse
import math
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/ciestor.toml"
CROSSING_CONFIG = "scripts/crossings.toml"
OUT = "build/crossings"
REPORT = "doc/crossings.md"
SAMPLES = 30

# At most three ngspice runs at once, and at most two of them whole-macro runs of about 2.9 GB
MAX_RUNS = 3
MAX_MACRO_RUNS = 2


@dataclass(frozen=True)
class Crossing:
    key: str
    process: str
    vdd: float
    temp: float
    passives: str
    config: str
    corner: str
    at: str = ""

    def title(self):
        return f"{self.process}, {self.vdd:.2f} V, {self.temp:g} °C, {self.passives}"


@dataclass(frozen=True)
class Bench:
    name: str
    figures: tuple
    samples: int = 0
    macro: bool = False


@dataclass(frozen=True)
class Limit:
    kind: str
    value: float
    source: str
    judge: str = "script"
    plus: str = ""
    times_vdd: bool = False
    stretch: bool = False
    row: str = ""
    name: str = ""


@dataclass(frozen=True)
class Spread:
    low: float
    high: float


@dataclass
class Result:
    crossing: Crossing
    bench: Bench
    command: list
    code: int = None
    seconds: float = 0.0
    figures: dict = field(default_factory=dict)
    table: dict = field(default_factory=dict)
    problem: str = ""


class ReportError(ValueError):
    pass


# The crossings; ss and ff keep the res and cap of their own corners where --at moves them
CROSSINGS = (
    Crossing("ss_1v62_70c", "ss", 1.62, 70, "res and cap high", CONFIG, "ss", "temp=70"),
    Crossing("ff_1v62_70c", "ff", 1.62, 70, "res and cap low", CONFIG, "ff", "vdd=1.62"),
    Crossing("sf_1v98_70c", "sf", 1.98, 70, "res and cap typical", CONFIG, "sf", "vdd=1.98"),
    Crossing("fs_1v98_0c", "fs", 1.98, 0, "res and cap typical", CONFIG, "fs", "vdd=1.98"),
    Crossing("ff_rc_high", "ff", 1.98, 70, "res and cap high", CROSSING_CONFIG, "ff_rc_high"),
    Crossing("ss_rc_low", "ss", 1.62, 0, "res and cap low", CROSSING_CONFIG, "ss_rc_low"),
)

# Each block's shortest bench, macro runs first so that the longest runs overlap
BENCHES = (
    Bench("access", ("read_ns", "write_ns", "precharge_gap_ns", "sense_trip_v",
                     "rbl1_min_v", "rbl1_inner_min_v", "rbl1_margin_v", "dout1_min_v",
                     "dout1_inner_min_v", "dout1_min_share"), macro=True),
    Bench("standby", ("array_ua",)),
    Bench("decoder", ("clk_wl_ns", "clk_rwl_ns", "margin_rise_ns", "margin_fall_ns", "wrong_rows")),
    Bench("column", ("read0_ns", "rbl_to_dout_ns", "write0_ns", "write1_ns", "write_ns", "rbl1_min_v",
                     "dout1_min_v", "precharge_ns", "errors")),
    Bench("snm", ("hold_mv",), samples=SAMPLES),
    Bench("wmargin", ("margin_mv",), samples=SAMPLES),
)

# Margins that the decoder and column designs need, beside the rows of the configurations
DESIGN_LIMITS = {
    "decoder.margin_rise_ns": Limit("min", 0.0, "PCHBF at 90 % before WCLK or RCLK at 10 % (decoder testbench; Word line clocks rose before the precharge was off)"),
    "decoder.margin_fall_ns": Limit("min", 0.0, "last word line at 10 % before PCHBF at 90 % falling (decoder testbench; Replica word line fell before the word lines)"),
    "decoder.wrong_rows": Limit("max", 0.0, "no word line rises unselected or stays low when selected (decoder testbench)"),
    "column.errors": Limit("max", 0.0, "both writes and both reads captured right (column testbench)"),
    "column.rbl1_min_v": Limit("min", 0.15, "0.15 V above the sense trip of the access run at the same crossing (read1_margin applied to the column)", plus="access.sense_trip_v"),
    "column.dout1_min_v": Limit("min", 0.85, "0.85 VDD (read1_dout applied to the column)", times_vdd=True),
    "column.precharge_ns": Limit("max", 0.4, "BL restored to 90 % within 0.4 ns, as the bitline precharge is sized (Column periphery, Devices)"),
    "column.write_ns": Limit("max", 4.0, "the specification's write time, applied to the column's own write"),
    "column.read0_ns": Limit("max", 6.0, "the specification's read access, applied to the column's own read from its bench clock"),
}


def load_rows(paths):
    """Rows of the configurations by figure, each a Limit judged by signoff."""
    rows = {}
    for path in paths:
        with open(ROOT / path, "rb") as handle:
            config = tomllib.load(handle)
        owner = "the specification's" if path.endswith(".limits.toml") else "the project's own"
        for row in config.get("spec", []):
            for kind in ("min", "max"):
                if kind in row:
                    stretch = bool(row.get("stretch", False))
                    source = f"{owner} row {row['name']}" + (", stretch" if stretch else "")
                    limit = Limit(kind, float(row[kind]), source, "signoff", stretch=stretch, row=row["about"], name=row["name"])
                    rows.setdefault(row["figure"], []).append(limit)
    return rows


def limits_for(bench, figure, rows):
    """Every limit that a printed figure is held to.

    A figure printed with _schematic stands in for a row that is specified on the extracted array.
    signoff does not judge it, so the script holds it to the row's limit.
    """
    key = f"{bench}.{figure}"
    if key in rows:
        return list(rows[key])
    if figure.endswith("_schematic"):
        stand_in = rows.get(f"{bench}.{figure.removesuffix('_schematic')}", [])
        return [Limit(limit.kind, limit.value, limit.source + ", on the schematic array", stretch=limit.stretch)
                for limit in stand_in]
    return [DESIGN_LIMITS[key]] if key in DESIGN_LIMITS else []


def command(crossing, bench):
    words = ["signoff", "sim", crossing.config, bench.name, "--corner", crossing.corner]
    if crossing.at:
        words += ["--at", crossing.at]
    if bench.samples:
        words += ["--samples", str(bench.samples)]
    return words + ["-j", "1", "--out", f"{OUT}/{crossing.key}/{bench.name}"]


def parse_number(text):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"'{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"'{text}' is not finite")
    return value


def read_summary(text, bench):
    """Figures of one bench from signoff's summary line, a mismatch run's as a Spread."""
    pattern = re.compile(rf"^{re.escape(bench)} (\S+.*?)(?P<mismatch> mismatch)?: (?P<figures>.*)$")
    lines = [match for match in map(pattern.match, text.splitlines()) if match]
    if len(lines) != 1:
        raise ReportError(f"{len(lines)} summary lines of {bench}, not one")
    figures = {}
    for item in lines[0]["figures"].split(", "):
        name, equals, value = item.partition("=")
        if not equals or not re.fullmatch(r"[A-Za-z_]\w*", name):
            raise ReportError(f"garbled figure '{item}' in the summary of {bench}")
        if name in figures:
            raise ReportError(f"{name} twice in the summary of {bench}")
        spread = re.fullmatch(r"(\S+?)\.\.(\S+?)\(sigma \S+\)", value)
        if spread and lines[0]["mismatch"]:
            low, high = parse_number(spread[1]), parse_number(spread[2])
            if low > high:
                raise ReportError(f"{name} runs from {low:g} down to {high:g}")
            figures[name] = Spread(low, high)
        else:
            figures[name] = parse_number(value)
    return figures


def read_table(text):
    """Status and place of each row in signoff's table.md, by the row's words."""
    lines = [line for line in text.splitlines() if line.startswith("|")]
    if len(lines) < 2 or [cell.strip() for cell in lines[0].strip("|").split("|")][0] != "Row":
        raise ReportError("no table of rows")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    table = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise ReportError(f"row with {len(cells)} cells for {len(header)} columns: {line[:80]}")
        entry = dict(zip(header, cells))
        if "Status" not in entry or not entry["Status"]:
            raise ReportError(f"row without a status: {line[:80]}")
        table[entry["Row"]] = entry
    return table


def worst(value, kind):
    """The worse end of a figure for a lower (min) or upper (max) limit."""
    if kind not in ("min", "max"):
        raise ReportError(f"limit kind {kind!r}")
    if isinstance(value, Spread):
        return value.low if kind == "min" else value.high
    return value


def bound(limit, figures, vdd):
    """The limit's value at a crossing, or None where the figure it rests on is missing."""
    value = limit.value * vdd if limit.times_vdd else limit.value
    if limit.plus:
        base = figures.get(limit.plus)
        if base is None:
            return None
        value += base
    return value


def judge(value, limit, level, table):
    """'pass' or 'miss' with the words behind it."""
    note = ""
    if limit.judge == "signoff":
        entry = table.get(limit.row)
        if entry is None:
            return "miss", "not judged by signoff"
        status = entry["Status"]
        if not status.startswith("not measured") or value is None:
            return ("pass" if status.startswith("met") else "miss"), f"{status} (signoff)"

        # A row held at fewer corners is not measured at a crossing, so judge its figure here
        note = f"{status} (signoff), held at other corners only, so judged here"
    if value is None:
        return "miss", "no figure"
    if level is None:
        return "miss", "the figure that the limit rests on is missing"
    met = value >= level if limit.kind == "min" else value <= level
    words = "; ".join(part for part in (note, "stretch, gates nothing" if limit.stretch else "") if part)
    return ("pass" if met else "miss"), words


def schedule(jobs, running, start):
    """Start jobs in order while the run limits allow, macro runs at most MAX_MACRO_RUNS at once."""
    while jobs and len(running) < MAX_RUNS:
        macro_runs = sum(job.bench.macro for job in running)
        ready = next((job for job in jobs if not job.bench.macro or macro_runs < MAX_MACRO_RUNS), None)
        if ready is None:
            return
        jobs.remove(ready)
        running.append(ready)
        start(ready)


def run_all(results):
    total = len(results)
    jobs, running, processes = list(results), [], {}
    done = 0

    def start(result):
        folder = ROOT / OUT / result.crossing.key
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{result.bench.name}.exit").unlink(missing_ok=True)
        log = open(folder / f"{result.bench.name}.log", "w")
        print(f"start  {result.bench.name:8} at {result.crossing.title()}: {' '.join(result.command)}", flush=True)
        processes[id(result)] = (subprocess.Popen(result.command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT), log, time.monotonic())

    schedule(jobs, running, start)
    while running:
        time.sleep(2)
        for result in list(running):
            process, log, started = processes[id(result)]
            if process.poll() is None:
                continue
            log.close()
            result.code, result.seconds = process.returncode, time.monotonic() - started
            running.remove(result)
            done += 1
            (ROOT / OUT / result.crossing.key / f"{result.bench.name}.exit").write_text(f"{result.code} {result.seconds:.1f}\n")
            print(f"done   {result.bench.name:8} at {result.crossing.title()}: exit {result.code}, "
                  f"{result.seconds:.0f} s ({done} of {total})", flush=True)
        schedule(jobs, running, start)


def collect(result):
    folder = ROOT / OUT / result.crossing.key

    # Read the exit code and time of the run
    try:
        code, seconds = (folder / f"{result.bench.name}.exit").read_text().split()
        result.code, result.seconds = int(code), float(seconds)
    except (OSError, ValueError):
        result.problem = "no record of the run"
        return

    # Read the figures and the rows that signoff judged
    try:
        result.figures = read_summary((folder / f"{result.bench.name}.log").read_text(), result.bench.name)
    except (OSError, ReportError) as error:
        result.problem = f"no figures: {error}"
        return
    try:
        result.table = read_table((folder / result.bench.name / "spec" / "table.md").read_text())
    except (OSError, ReportError) as error:
        result.problem = f"no table of rows: {error}"


def figure_lines(result, rows, crossing_figures):
    """Table lines and misses of one bench at one crossing."""
    lines, misses = [], []
    for name in result.bench.figures:
        value = result.figures.get(name)
        limits = limits_for(result.bench.name, name, rows) or [None]
        for limit in limits:
            if limit is None:
                shown = "—" if value is None else f"{worst(value, 'min'):.4g}"
                lines.append(f"| {result.bench.name} | {name} | {shown} | none, reported | | |")
                continue
            figure = None if value is None else worst(value, limit.kind)
            level = bound(limit, crossing_figures, result.crossing.vdd)
            verdict, words = judge(figure, limit, level, result.table)
            sign = "≥" if limit.kind == "min" else "≤"
            shown = "—" if figure is None else f"{figure:.4g}"
            where = ""
            if isinstance(value, Spread):
                where = f"worst of {result.bench.samples}"
                entry = result.table.get(limit.row)
                if entry and entry.get("Where"):
                    where += f", {entry['Where']}"
            level_text = "—" if level is None else f"{sign} {level:.4g}"
            note = "; ".join(part for part in (where, words) if part)
            lines.append(f"| {result.bench.name} | {name} | {shown} | {level_text} | {limit.source} | {verdict}{': ' + note if note else ''} |")
            if verdict == "miss" and not limit.stretch:
                misses.append(f"{result.crossing.title()}: {result.bench.name}.{name} = {shown}, limit {level_text} ({limit.source}){'; ' + words if words else ''}")
            if verdict == "miss" and limit.stretch:
                misses.append(f"{result.crossing.title()}: {result.bench.name}.{name} = {shown} misses the stretch limit {level_text}, which gates nothing")
    return lines, misses


def unmet_rows(table, rows):
    """Names and statuses of the rows in signoff's table that it did not find met."""
    names = {limit.row: limit.name for limits in rows.values() for limit in limits if limit.row}
    unmet = []
    for about, entry in table.items():
        if not entry["Status"].startswith("met"):
            unmet.append(f"{names.get(about, about)} {entry['Status']}")
    return unmet


def exit_text(result, rows):
    """The exit code of a run, with the rows that made it non-zero."""
    if result.code is None:
        return "not run"
    if result.code == 0:
        return "0"
    unmet = unmet_rows(result.table, rows)
    return f"{result.code}: {', '.join(unmet)}" if unmet else str(result.code)


def report(results, rows):
    out = ["<!-- Generated by `make crossings` (python3 scripts/crossings.py) from the runs that it lists. Do not edit. -->",
           "# Crossings",
           "",
           "Before the corners count as closed, each block's shortest testbench is run once, outside CI, at the crossings "
           "that the specification's ranges allow: device corners at the other end of the supply or temperature range "
           "from their own, and the passives against the transistors. Each figure was simulated by the `signoff sim` "
           "command listed for its crossing and testbench. The access and standby testbenches simulate the array as "
           "Magic extracted it from its layout, with the schematic periphery. The decoder, column, SNM and write margin "
           "testbenches simulate the schematic netlists with estimated wire loads. No figure comes from the model.",
           "",
           "Where signoff judges a row at the crossing, its status is given with \"(signoff)\". The decoder and column "
           "testbenches have no rows, so they are held to the margins that their designs need. The SNM and write "
           "margin figures are the worst of 30 fixed-seed mismatch samples.",
           "",
           "The first four crossings set the supply or temperature with `--at` on the corners of signoff/ciestor.toml, "
           "so they keep those corners' res and cap. `--at` cannot set the kit's res and cap, so the crossings of the "
           "passives against the transistors are two corners of scripts/crossings.toml, which includes "
           "signoff/ciestor.toml and adds nothing else. The macro's periphery wires are the kit's metal resistors, "
           "which follow its res setting. The wire capacitances, the estimated loads of the decoder and column "
           "testbenches and the extracted array's capacitances are plain capacitors, which no kit setting moves.",
           ""]

    crossing_figures = {}
    for result in results:
        figures = crossing_figures.setdefault(result.crossing.key, {})
        for name, value in result.figures.items():
            figures[f"{result.bench.name}.{name}"] = worst(value, "min") if isinstance(value, Spread) else value

    sections, misses = [], []
    for crossing in CROSSINGS:
        own = [result for result in results if result.crossing == crossing]
        sections += [f"## {crossing.title()}", "", "| Testbench | Command | Exit | Time |", "|---|---|---|---|"]
        for result in own:
            sections.append(f"| {result.bench.name} | `{' '.join(result.command)}` | {exit_text(result, rows)} | {result.seconds:.0f} s |")
        sections += ["", "| Testbench | Figure | Value | Limit | Held to | Result |", "|---|---|---|---|---|---|"]
        for result in own:
            if result.problem:
                sections.append(f"| {result.bench.name} | | | | | miss: {result.problem} |")
                misses.append(f"{crossing.title()}: {result.bench.name} gave {result.problem}")
                continue
            lines, found = figure_lines(result, rows, crossing_figures.get(crossing.key, {}))
            sections += lines
            misses += found
        sections.append("")

    out += ["## Misses", ""]
    out += [f"- {miss}" for miss in misses] if misses else ["Every figure met its limit at every crossing."]
    out += [""] + sections
    return "\n".join(out).rstrip() + "\n"


def main(arguments):
    parser = argparse.ArgumentParser(description="Run each block's shortest testbench at the crossings and write the report.")
    parser.add_argument("--report-only", action="store_true", help="write the report from the logs of the last run")
    options = parser.parse_args(arguments)

    rows = load_rows(["signoff/ciestor.limits.toml", CONFIG])
    results = [Result(crossing, bench, command(crossing, bench)) for bench in BENCHES for crossing in CROSSINGS]
    if not options.report_only:
        run_all(results)
    for result in results:
        collect(result)
        if result.problem:
            print(f"{result.bench.name} at {result.crossing.title()}: {result.problem}")
    (ROOT / REPORT).write_text(report(results, rows))
    print(f"wrote {REPORT}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
