# ==============================================================================
# bits.py : bit alignment, error count and the lane capture file
# ==============================================================================

import numpy as np

from model.dsp import COMPARATORS


def as_bits(sequence, name):
    """A 0/1 array from a string or a sequence; anything else is garbled input."""
    if isinstance(sequence, str):
        text = sequence.strip()
        if not text or set(text) - {"0", "1"}:
            raise ValueError(f"{name}: not a string of 0 and 1")
        return np.frombuffer(text.encode(), dtype=np.uint8) - ord("0")
    array = np.asarray(sequence)
    if array.ndim != 1 or array.size == 0 or not np.isin(array, (0, 1)).all():
        raise ValueError(f"{name}: not a sequence of 0 and 1")
    return array.astype(np.uint8)


# ------------------------------------------------------------------------------
# Alignment
# ------------------------------------------------------------------------------

def align(sent, received, window, max_lag):
    """Lag of received behind sent with the fewest errors over sent[window].

    received[k + lag] is compared with sent[k] for every k in window = (start,
    stop), over lags -max_lag..max_lag that keep the whole window inside
    received. Returns (lag, errors, compared). Too short an input fails, and so
    does a best lag that still gets a third of the bits wrong.
    """
    sent = as_bits(sent, "sent")
    received = as_bits(received, "received")
    start, stop = window
    if not (0 <= start and stop <= len(sent)) or stop - start < 16:
        raise ValueError(f"window {start}..{stop} is not 16 or more bits of the {len(sent)} sent")
    reference = sent[start:stop]
    best = None
    for lag in range(-max_lag, max_lag + 1):
        if start + lag < 0 or stop + lag > len(received):
            continue
        errors = int(np.count_nonzero(reference != received[start + lag:stop + lag]))
        if best is None or errors < best[1]:
            best = (lag, errors, stop - start)
    if best is None:
        raise ValueError(f"received holds {len(received)} bits: too short for the window at any lag")
    if best[1] > (stop - start) // 3:
        raise ValueError(f"no alignment: best lag {best[0]} leaves {best[1]} of {stop - start} bits wrong")
    return best


# ------------------------------------------------------------------------------
# Capture file
# ------------------------------------------------------------------------------

def thermometer_text(bits):
    """q6..q0 as a 7-character string."""
    bits = np.asarray(bits, dtype=int)
    if bits.shape != (COMPARATORS,) or not np.isin(bits, (0, 1)).all():
        raise ValueError("a slice sample is 7 bits of 0 or 1")
    return "".join(str(b) for b in bits[::-1])


def write_capture(path, slice0, slice1, comments=()):
    """One line a 4 GHz cycle: slice 0 (earlier bit), then slice 1, each q6..q0.

    slice0 and slice1 are n x 7 arrays of q0..q6.
    """
    slice0 = np.asarray(slice0)
    slice1 = np.asarray(slice1)
    if slice0.shape != slice1.shape or slice0.ndim != 2:
        raise ValueError("both slices need the same number of 7-bit samples")
    lines = [f"# {comment}" for comment in comments]
    for even, odd in zip(slice0, slice1):
        lines.append(f"{thermometer_text(even)} {thermometer_text(odd)}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_capture(path):
    """Samples of a capture file in time order, as an n x 7 array of q0..q6."""
    samples = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            words = line.split()
            if len(words) != 2 or any(len(w) != COMPARATORS or set(w) - {"0", "1"} for w in words):
                raise ValueError(f"{path}:{number}: not two 7-bit thermometer strings")
            for word in words:
                samples.append([int(c) for c in word[::-1]])
    if not samples:
        raise ValueError(f"{path}: no samples")
    return np.array(samples, dtype=np.uint8)
