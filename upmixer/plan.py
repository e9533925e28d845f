# ----------------------------------------------------------------------------
# plan.py  frequency plan and bench timing of the upconverter
# ----------------------------------------------------------------------------
"""Every line of interest sits on a harmonic of the baseband tone."""

F_LO = 782e6
F_BB = F_LO / 86
T_BB = 1 / F_BB
LOAD_OHM = 100.0

# bins in harmonics of fBB
BIN_CIM3 = 83
BIN_IMAGE = 85
BIN_LO = 86
BIN_WANTED = 87
BIN_LO3 = 257
BIN_BASEBAND = 1

# tone bench schedule
STEPS = 6
GUARD_S = 10e-9
SETTLE_S = 30e-9
LEVEL_DBM = -6.0
COMPRESSION_DB = 1.0
