# ==============================================================================
# spectrum.py : channel loss, slope and pulse measurements
# ==============================================================================

import numpy as np


class DataError(ValueError):
    pass


# ------------------------------------------------------------------------------
# ngspice wrdata files
# ------------------------------------------------------------------------------

def read_wrdata(path):
    """Vectors of a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of name to array. The scale comes first under its own name.
    A complex vector fills two columns of the same name and is returned complex.
    """
    try:
        lines = [line.split() for line in open(path).read().splitlines() if line.strip()]
    except OSError as error:
        raise DataError(f"{path}: {error}") from error
    if len(lines) < 2:
        raise DataError(f"{path}: no data")

    names = lines[0]
    if any(len(row) != len(names) for row in lines[1:]):
        raise DataError(f"{path}: rows do not match the {len(names)} named columns")
    try:
        table = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError as error:
        raise DataError(f"{path}: unparsed number ({error})") from error
    if not np.all(np.isfinite(table)):
        raise DataError(f"{path}: value not finite")

    vectors = {names[0]: table[:, 0]}
    column = 1
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            vectors[name] = table[:, column]
            column += 1
    return vectors


# ------------------------------------------------------------------------------
# Frequency response
# ------------------------------------------------------------------------------

def magnitude_db(frequency, transfer, at):
    """|H| in dB at one frequency, interpolated on a log-frequency axis."""
    frequency = np.asarray(frequency, dtype=float)
    transfer = np.asarray(transfer)
    if frequency.size < 2 or frequency.size != transfer.size:
        raise DataError("frequency and transfer must be equal arrays of two or more points")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise DataError("frequency must be positive and rising")
    if not frequency[0] <= at <= frequency[-1]:
        raise DataError(f"{at:g} Hz is outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    magnitude = np.abs(transfer)
    if np.any(magnitude <= 0):
        raise DataError("transfer has a zero point")
    return float(np.interp(np.log10(at), np.log10(frequency), 20 * np.log10(magnitude)))


def loss_db(frequency, transfer, at):
    """Insertion loss -20 log10 |H| at one frequency."""
    return -magnitude_db(frequency, transfer, at)


def slope_db_per_decade(frequency, transfer, low, high):
    """Rise of |H| in dB a decade from low to high."""
    if not 0 < low < high:
        raise DataError("slope needs 0 < low < high")
    rise = magnitude_db(frequency, transfer, high) - magnitude_db(frequency, transfer, low)
    return rise / np.log10(high / low)


# ------------------------------------------------------------------------------
# Pulse from the transfer function
# ------------------------------------------------------------------------------

def transfer_bins(count, step):
    """Frequencies of the rfft bins of count samples at the given time step."""
    return np.fft.rfftfreq(count, step)


def pulse_from_transfer(stimulus, transfer):
    """Response to a sampled stimulus through H given on its rfft bins.

    transfer holds H at the count // 2 + 1 bins of the stimulus, dc first.
    The record is taken as one period, so the response must settle within it.
    """
    stimulus = np.asarray(stimulus, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if stimulus.size < 4:
        raise DataError("stimulus too short")
    if transfer.size != stimulus.size // 2 + 1:
        raise DataError(f"transfer has {transfer.size} bins, stimulus needs {stimulus.size // 2 + 1}")
    return np.fft.irfft(np.fft.rfft(stimulus) * transfer, n=stimulus.size)


def error_percent(reference, measured):
    """Largest |measured - reference| as a percentage of the peak |measured|."""
    reference = np.asarray(reference, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if reference.shape != measured.shape or measured.size == 0:
        raise DataError("pulses must be equal non-empty arrays")
    peak = np.max(np.abs(measured))
    if peak <= 0:
        raise DataError("measured pulse is zero")
    return float(100 * np.max(np.abs(measured - reference)) / peak)
