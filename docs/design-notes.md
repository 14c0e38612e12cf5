# backphasedriver: design notes

Each design failure met while building the IP: what was seen, its cause, and the fix. Newest last.

## Reading ngspice raw files
`backphasedriver.fsw` reads raw files through the kept library spicelib (`RawRead`, dialect
ngspice) rather than a reader of its own. Before adopting it, a transient of 5008 points was
written by ngspice 45 both as binary and as ASCII raw and read back through spicelib: every
vector agreed to within 6e-17 V (run here on 2026-12-22, /tmp scratch deck, not kept). The unit test
`tests/test_fsw.py::test_reads_ngspice_binary_raw` writes a binary raw file with ngspice and reads
its edge times back.
