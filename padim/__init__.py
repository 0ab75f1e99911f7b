"""padim: gm/ID sizing of low-offset amplifiers on SKY130"""

import os

# One thread for the linear algebra, set before numpy loads: the search's path depends on the last
# bits of each solve, and OpenBLAS splits its work differently with the number of cores
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

__version__ = "0.1.0"
