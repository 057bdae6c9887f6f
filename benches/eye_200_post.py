"""Eye opening of the eye_200 testbench, read from the run folder."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import eye  # noqa: E402

# pattern from 5 ns; the window is one period (635 ns) long and starts after the loops settle
sys.exit(eye.main([os.path.join(os.environ["SIGNOFF_DIR"], "eye.txt"),
                   "--seed", "0x5A", "--mbps", "200", "--name", "eye200_mv",
                   "--start-ns", "5", "--first-ns", "38", "--last-ns", "674"]))
