"""Phase margins of the loops testbench, read from the run folder."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import loopgain  # noqa: E402

FIGURES = {"tiap": "tia_pm_deg", "tian": "tia_pm_deg", "cm": "cm_pm_deg", "sum": "cm_pm_deg", "ref": "cm_pm_deg"}

folder = Path(os.environ["SIGNOFF_DIR"])
tables = [f"{name}={folder / f'{loop}_{range_bit}.txt'}" for range_bit in (1, 0) for loop, name in FIGURES.items()]
sys.exit(loopgain.main(tables))
