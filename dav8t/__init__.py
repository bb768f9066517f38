"""dav8t: measurements, stimuli and the model of the 16-word by 16-bit 8T SRAM macro."""

import os

# Each measurement works on one run's short arrays, and the sign-off starts
# one for each of its 500 bitcell samples. OpenBLAS starts a thread for every
# core when numpy is imported, which cost 0.8 CPU-seconds a start on this
# 8-core machine against 0.16 with one thread (time of `import numpy`,
# 2026-12-25), so each measurement keeps one thread unless told otherwise.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
