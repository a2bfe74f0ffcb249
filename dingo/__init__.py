"""Storage-core measurements for the dingo-bank bitcell benches."""

import os

# One BLAS thread. The searches are tiny, and numpy's default thread pool
# would otherwise spin on every core for each of the many cell runs.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")
