import os

# The model's matrices are 14 x 14: threaded BLAS only contends with the simulators running beside
# it, and the limit must be set before the first test module imports numpy.
for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")
