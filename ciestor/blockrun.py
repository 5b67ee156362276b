"""Block decks run by a command bench through the sign-off's header and netlist."""

import os
import re
import resource
import subprocess
from pathlib import Path
from time import monotonic

ROOT = Path(__file__).resolve().parents[1]
INCLUDE = re.compile(r"^(\s*\.include\s+)(\"[^\"]+\"|'[^']+'|\S+)(.*)$", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERROR = re.compile(r"^\s*(error\b|error:)", re.IGNORECASE)


class BlockRunError(RuntimeError):
    pass


def signoff_files():
    """The header and cell netlist that the sign-off gives a command bench, and its run folder."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockRunError(f"not run by the sign-off: {', '.join(missing)} not set")
    header, netlist, folder = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise BlockRunError(f"no file {path}")
    return header, netlist, folder


def resolve_include(name, deck):
    """An include resolves beside the deck that names it, else from the project's root."""
    name = name.strip("\"'")
    for place in (deck.parent, ROOT):
        if (place / name).is_file():
            return (place / name).resolve()
    raise BlockRunError(f"{deck} includes {name}, which is not there")


def compose(deck, header, netlist, out, extra=()):
    """Write the deck with the header and netlist after its title line, its includes made absolute.

    extra holds more lines, placed after the netlist (a run's own cell states or parameters).
    """
    deck = Path(deck).resolve()
    lines = deck.read_text().splitlines()
    if not lines:
        raise BlockRunError(f"{deck} is empty")
    body = []
    for line in lines[1:]:
        if match := INCLUDE.match(line):
            line = f"{match.group(1)}{resolve_include(match.group(2), deck)}{match.group(3)}"
        body.append(line)
    text = [lines[0], f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}", *extra, *body]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(text) + "\n")
    return out


def figures(text):
    """Every 'name = number' line of a run's output; a name printed twice keeps its last value."""
    found = {}
    for line in text.splitlines():
        if match := FIGURE.match(line):
            found[match.group(1).lower()] = float(match.group(2))
    return found


def run(deck, folder, name=None):
    """Run one deck in batch ngspice in its own folder and return its printed figures.

    A run fails on a non-zero exit, on any line that starts with 'error', and when it printed nothing.
    """
    deck, folder = Path(deck).resolve(), Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = name or deck.stem
    log = folder / f"{name}.log"
    print(f"running {name} in {folder}", flush=True)
    start, before = monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    print(f"{name} took {cpu:.0f} s of CPU time, {monotonic() - start:.0f} s wall", flush=True)
    text = log.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if ERROR.match(line)]
    if result.returncode != 0:
        raise BlockRunError(f"ngspice exited {result.returncode} on {deck.name}, see {log}")
    if errors:
        raise BlockRunError(f"{deck.name}: {errors[0]} (see {log})")
    found = figures(text)
    if not found:
        raise BlockRunError(f"{deck.name} printed no figure, see {log}")
    return found


def require(found, names, deck):
    """The named figures, or a failure that names the first one missing."""
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockRunError(f"{deck} printed no {missing[0]}")
    return {name: found[name] for name in names}
