# ==============================================================================
# train.py : sign-sign LMS training of lf_gain and the taps
# ==============================================================================

from dataclasses import dataclass, field

import numpy as np

from model import dsp
from model.prbs import prbs31
from model.pulse import sample_voltages

WORD      = 16
TAIL_SPAN = range(3, 11)      # cursors the lf_gain loop owns


@dataclass
class Codes:
    lf_gain:  int
    dfe_tap:  int = 0
    ffe_pre:  int = 0
    ffe_post: int = 0
    level:    int = 32

    def taps(self):
        return (self.ffe_pre, self.ffe_post, self.dfe_tap)


@dataclass
class Schedule:
    """Word counts and update intervals, fixed so that a run repeats exactly."""
    settle_words: int = 1500      # lf_gain, DFE tap, ffe_pre and level
    post_words:   int = 1500      # the +1 tap joins
    lf_interval:  int = 64        # words between lf_gain decisions
    lf_dead_zone: float = 2.0     # votes needed, in sigmas of random votes
    lf_codes:     tuple = (0, 15)
    history:      list = field(default_factory=list)


def sign(value):
    return int(np.sign(value))


def clamp(value, limits):
    return int(min(max(value, limits[0]), limits[1]))


def train(pulse_for_code, phase, thresholds, impairments, codes, schedule, seed):
    """Adapt the codes from their start values; returns (Codes, decision errors).

    Each loop owns one cursor of the equalised output z = y - dfe_tap s[n-1], with
    error e = z - level s[n] and s taken from the decisions: the level cursor 0,
    the DFE tap cursor 1, ffe_pre cursor -1, ffe_post cursor 2 and lf_gain the tail
    over cursors 3 to 10. pulse_for_code(code) gives the Pulse at an lf_gain code.
    """
    rng = np.random.default_rng(seed)
    words = schedule.settle_words + schedule.post_words
    bits = prbs31(words * WORD + 256, seed=0x5A5A5A5A)
    codes = Codes(**vars(codes))

    total = words * WORD + 2
    x = np.zeros(total, dtype=int)
    z = np.zeros(total)
    decision = np.zeros(total, dtype=np.uint8)
    sent = np.zeros(total, dtype=np.uint8)
    filled = 0
    tail_votes = 0
    tail_count = 0
    cursor_cache = {}

    for word in range(words):
        # sampled ADC input for this word with the current lf_gain
        if codes.lf_gain not in cursor_cache:
            pulse = pulse_for_code(codes.lf_gain)
            cursor_cache[codes.lf_gain] = (pulse.cursors(phase), pulse.offset)
        cursors, offset = cursor_cache[codes.lf_gain]
        span = cursors["index"]
        start = filled + span[-1]
        window = bits[start - span[-1]:start + WORD - span[0]]
        local, voltage, slope = sample_voltages(window, cursors, offset)
        voltage = voltage[:WORD]
        slope = slope[:WORD]
        voltage = (voltage + impairments.noise * rng.standard_normal(WORD)
                   + slope * impairments.jitter * rng.standard_normal(WORD))
        x[filled:filled + WORD] = dsp.symbols(dsp.quantise(voltage, thresholds))
        sent[filled:filled + WORD] = window[local[:WORD]]

        # equalise every sample whose next symbol is known
        stop = filled + WORD - 1
        first = max(filled - 1, 1)
        for n in range(first, stop):
            y = dsp.MAIN_TAP * x[n] + codes.ffe_pre * x[n + 1] + codes.ffe_post * x[n - 1]
            previous = 1 if decision[n - 1] else -1
            z[n] = y - codes.dfe_tap * previous
            decision[n] = 1 if z[n] >= 0 else 0
        filled += WORD

        # sign-sign votes over the samples just decided
        lo = max(first, TAIL_SPAN[-1] + 1)
        n = np.arange(lo, stop - 1)
        if n.size == 0:
            continue
        s = 2 * decision.astype(int) - 1
        error = np.sign(z[n] - codes.level * s[n])
        vote = lambda cursor: sign(np.sum(error * s[n - cursor]))

        codes.level = clamp(codes.level + vote(0), (1, 127))
        # The first-order response has h1 < 0 by design, so the DFE tap is held at
        # or below zero. From zero, decisions with the tap on the wrong side can
        # settle on a second, inverted solution (seen at dfe_tap +32).
        codes.dfe_tap = clamp(codes.dfe_tap + vote(1), (dsp.DFE_RANGE[0], 0))
        if word >= schedule.settle_words:
            # An FFE tap feeding its cursor with positive gain steps against the vote.
            # Both taps wait for the DFE tap: while it is far off, the decisions of
            # the 0-level samples are random and bias the -1 tap's vote.
            codes.ffe_pre = clamp(codes.ffe_pre - vote(-1), dsp.PRE_RANGE)
            # The +1 tap reaches cursor 2 through h1, which is negative, so its step
            # takes the sign of h1 (that of the DFE tap) to avoid positive feedback.
            codes.ffe_post = clamp(codes.ffe_post - sign(codes.dfe_tap) * vote(2),
                                   dsp.POST_RANGE)

        history = np.sign(sum(s[n - j] for j in TAIL_SPAN))
        tail_votes += int(np.sum(error * history))
        tail_count += int(np.count_nonzero(error * history))
        if (word + 1) % schedule.lf_interval == 0:
            # The channel differentiates twice and the low-pass path integrates
            # once, so more low-pass gain pulls the tail down: a positive tail
            # asks for more. Votes within the dead zone are noise and move nothing.
            if abs(tail_votes) > schedule.lf_dead_zone * np.sqrt(max(tail_count, 1)):
                codes.lf_gain = clamp(codes.lf_gain + sign(tail_votes), schedule.lf_codes)
            tail_votes = 0
            tail_count = 0
        schedule.history.append((word, codes.lf_gain, codes.dfe_tap, codes.ffe_pre,
                                 codes.ffe_post, codes.level))

    # Sign-sign loops dither by a step; the codes kept are the rounded mean over
    # the last quarter of the run.
    last = np.array(schedule.history[-max(words // 4, 1):])
    codes.lf_gain, codes.dfe_tap, codes.ffe_pre, codes.ffe_post, codes.level = (
        int(round(value)) for value in last[:, 1:].mean(axis=0))
    errors = int(np.count_nonzero(decision[2:filled - 1] != sent[2:filled - 1]))
    return codes, errors
