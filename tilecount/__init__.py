"""tilecount measurement code."""

import os

# one thread a run, as ngspice has: many runs go side by side
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")
