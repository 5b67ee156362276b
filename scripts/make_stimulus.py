"""Write the PWL stimulus of each macro bench."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ciestor import march, x4  # noqa: E402

# Write one file a bench
for name in march.PROGRAMS:
    path = Path("benches") / f"{name}_stimulus.sp"
    path.write_text(march.stimulus(name))
    print(f"wrote {path}")

# Write the preset cell states
for name in march.PRESETS:
    path = Path("benches") / f"{name}_state.sp"
    path.write_text(march.preset(name))
    print(f"wrote {path}")

# Write the saved nodes of the standby and leakage benches
for name in march.SAVED_CURRENTS:
    path = Path("benches") / f"{name}_saves.sp"
    path.write_text(march.saves(name))
    print(f"wrote {path}")

# Write the files of the 64 x 4 benches
for file, text in x4.generated().items():
    path = Path("benches") / file
    path.write_text(text)
    print(f"wrote {path}")
