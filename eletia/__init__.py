# -----------------------------------------------------------------------------
# __init__.py  eletia measurement and model package
# -----------------------------------------------------------------------------
import os

# OpenBLAS starts a thread per core as numpy is imported, which more than
# doubled the CPU time of each short post run while eight ran in parallel, so
# every script of the package keeps to one thread unless told otherwise.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
