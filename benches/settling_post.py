"""Settling times of the settling testbench, read from its tables in the run folder."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import settle  # noqa: E402

# the ramp ends at 1 us, the other events start at 2 us
EVENTS = {"ramp_1": 1e-6, "ramp_0": 1e-6, "range_1to0": 2e-6, "range_0to1": 2e-6, "step_1": 2e-6, "step_0": 2e-6}

folder = Path(os.environ["SIGNOFF_DIR"])
sys.exit(settle.main([f"{folder / name}.txt={event:g}" for name, event in EVENTS.items()]))
