* the code that the cal bench chooses at tt, shared by the mc and eff benches
.param code=6
