* The committed typical calibration code: the code that the cal bench chooses at tt. The mc and eff
* benches include it, so they run with the bank where typical calibration leaves it.
.param code=5
