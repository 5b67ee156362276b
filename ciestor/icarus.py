"""Model runs in Icarus Verilog."""

import shutil
import subprocess
from pathlib import Path

from ciestor import blockrun

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "ciestor.sv"
READ_BENCH = ROOT / "model" / "ciestor_read_tb.sv"
READ_FIGURES = ("read_ns", "standby_na", "sleep_na", "wake_ns")


class IcarusError(RuntimeError):
    pass


def tool(name):
    """The path of an Icarus program, or a failure when it is not installed."""
    path = shutil.which(name)
    if not path:
        raise IcarusError(f"{name} is not on PATH")
    return path


def compile_bench(sources, params_path, folder, name, defines=()):
    """Compile a testbench with the corner's parameter file and return the simulation image."""
    params_path = Path(params_path).resolve()
    if not params_path.is_file():
        raise IcarusError(f"no parameter file {params_path}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{name}.vvp"
    log = folder / f"{name}.compile.log"
    image.unlink(missing_ok=True)
    command = [tool("iverilog"), "-g2012", "-Wall", f'-DPARAMS_FILE="{params_path}"',
               *(f"-D{define}" for define in defines), "-o", str(image),
               *(str(Path(source).resolve()) for source in sources)]
    print(f"compiling {name} in {folder}", flush=True)
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise IcarusError(f"iverilog failed on {name}: {first_line(result.stdout + result.stderr)} (see {log})")
    return image


def simulate(image, folder, name, arguments=()):
    """Run a compiled testbench in its folder and return its output; a failed run raises."""
    folder = Path(folder)
    log = folder / f"{name}.log"
    print(f"simulating {name}", flush=True)
    result = subprocess.run([tool("vvp"), "-n", str(image), *arguments], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    text = result.stdout + result.stderr
    log.write_text(text)
    errors = [line.strip() for line in text.splitlines() if line.lstrip().startswith("ERROR")]
    if result.returncode != 0:
        reason = errors[0] if errors else f"exit {result.returncode}"
        raise IcarusError(f"vvp failed on {name}: {reason} (see {log})")
    if errors:
        raise IcarusError(f"{name}: {errors[0]} (see {log})")
    return text


def first_line(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[0] if lines else "no message"


def run_read(params_path, folder):
    """Time the model's read of row 15 and its wake with a corner's parameters, and return its figures."""
    folder = Path(folder)
    image = compile_bench([READ_BENCH, MODEL], params_path, folder, "ciestor_read")
    text = simulate(image, folder, "ciestor_read")
    found = blockrun.figures(text)
    missing = [name for name in READ_FIGURES if name not in found]
    if missing:
        raise IcarusError(f"the read bench printed no {missing[0]} (see {folder / 'ciestor_read.log'})")
    figures = {name: found[name] for name in READ_FIGURES}
    print(f"model read {figures['read_ns']:g} ns, standby {figures['standby_na']:g} nA, "
          f"sleep {figures['sleep_na']:g} nA, wake {figures['wake_ns']:g} ns", flush=True)
    return figures
