"""Testbench conditions"""

from diomat.design import sizes

# IREF pushed into the pin, four units of the 26.667 mA full scale
REFERENCE_CURRENT = 104.27e-6
LOAD_OHM = sizes.LOAD_OHM
LOAD_FARADS = 10e-12
FULL_CODE = 1023

# ideal output of code 1023, 255.75 times IREF
IDEAL_FULL_SCALE_CURRENT = FULL_CODE / 4 * REFERENCE_CURRENT
IDEAL_FULL_SCALE = IDEAL_FULL_SCALE_CURRENT * LOAD_OHM
IDEAL_LSB = REFERENCE_CURRENT / 4 * LOAD_OHM

# the gain row's limit, which a bench's final value must also meet before its settling counts
GAIN_LIMIT = 0.03
