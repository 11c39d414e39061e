"""gieflashselect: measurement, selection and model code of the flash ADC macro."""

TAPS = 15
COPIES = 4
SLICES = TAPS * COPIES
LSB = 0.5 / 16
CODES = 16


def slice_index(tap, copy):
    return COPIES * (tap - 1) + copy


def threshold(tap):
    """ideal input-referred threshold of a tap, in volts"""
    return (tap - 8) * LSB
