"""Corner, committed parameters and figures of the model benches"""

import os
from pathlib import Path

from . import blockrun, modelparams

BENCHES = blockrun.ROOT / "benches"
COMMITTED = blockrun.ROOT / "model" / "params"

# DOUT is judged this long before the falling edge that captures it
BEFORE_CAPTURE_NS = 0.2

# A level within this share of VDD around VDD/2 counts as undecided
UNDECIDED = 0.2


class ModelBenchError(RuntimeError):
    pass


def corner():
    """The corner's name, process, VDD and temperature from the sign-off."""
    try:
        return (os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"],
                float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as error:
        raise ModelBenchError(f"not run by the sign-off: {error.args[0]} not set") from None


def committed_path(name):
    return COMMITTED / f"{name}.svh"


def shown(path):
    """A path from the project's root where it lies inside it."""
    path = Path(path)
    return path.relative_to(blockrun.ROOT) if path.is_relative_to(blockrun.ROOT) else path


def committed(name):
    """Every committed parameter of a corner; a missing file or a missing or garbled line fails."""
    path = committed_path(name)
    if not path.is_file():
        raise ModelBenchError(f"no committed parameter file {shown(path)}")
    return modelparams.read(path)


def level_bit(level, vdd):
    """0 or 1 for a settled logic level, None within the undecided band."""
    return None if abs(level - vdd / 2) < UNDECIDED * vdd else int(level > vdd / 2)


def error_pct(value, reference, unit="ns"):
    if not reference > 0:
        raise ModelBenchError(f"a reference of {reference:g} {unit} cannot be compared with")
    return 100 * abs(value - reference) / reference


def report(name, value, digits=".4f"):
    print(f"{name} = {value:{digits}}", flush=True)
