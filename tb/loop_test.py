# ==============================================================================
# loop_test.py : cocotb test closing rx_top's loops around the plant
# ==============================================================================

import json
import os
import resource

import numpy as np
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer

from model.bits import align
from model.plant import WORD, Plant, PlantRun

HALF_UI_PS   = 125
RESET_PS     = 20_000
SETTLE_WORDS = 16           # run words left out of the error count
ALIGN_BITS   = 4096
MAX_LAG      = 256

# Registers polled one a word while nothing is written
POLLED = (0x15, 0x16, 0x17, 0x18, 0x01, 0x02)

REGISTERS = {
    "control": 0x00, "status": 0x01, "train_words": 0x02, "trim_fail_mask": 0x03, "events": 0x04,
    "pk_gain": 0x10, "lf_corner": 0x11, "lf_gain": 0x12, "lf_start": 0x13, "offset": 0x14,
    "level": 0x15, "dfe_tap": 0x16, "ffe_pre": 0x17, "ffe_post": 0x18,
    **{f"trim{k}": 0x20 + k for k in range(14)},
    "prbs_errors_low": 0x30, "prbs_errors_high": 0x31, "prbs_bits_low": 0x32,
    "prbs_bits_high": 0x33, "prbs_lock": 0x34,
}
SIGNED_WIDTH = {0x16: 8, 0x17: 6, 0x18: 6}

PORTS = ("pk_gain", "lf_corner", "lf_gain", "offset", "cal_en", "zero_en", "trained", "failed",
         "prbs_lock")
WATCHED = ("pk_gain", "lf_gain", "offset", "cal_en", "zero_en", "trained", "failed", "prbs_lock")


def signed(address, value):
    width = SIGNED_WIDTH.get(address)
    if width is None:
        return value
    value &= (1 << width) - 1
    return value - (1 << width) if value >> (width - 1) else value


def word_value(thermometer):
    """16 x 7 bits (q0..q6 of sample 0 first) as the wrapper's 112-bit word."""
    packed = np.packbits(thermometer.reshape(-1), bitorder="little")
    return int.from_bytes(packed.tobytes(), "little")


def unsigned(handle):
    return int(handle.value) if len(handle) == 1 else handle.value.to_unsigned()


def trims_of(value):
    return [(value >> (6 * k)) & 0x3F for k in range(14)]


# ------------------------------------------------------------------------------
# Register port
# ------------------------------------------------------------------------------

class RegisterPort:
    """One access a word: writes when due, otherwise a polled read.

    A read's address is set just after one word clock and its data taken just
    after the next, which holds for read data that is combinational and for read
    data one word late.
    """

    def __init__(self, dut):
        self.dut = dut
        self.values = {}
        self.reading = None
        self.writes = []
        self.reads = []
        self.answers = []
        self.asked = False
        self.poll = 0
        self.polling = True

    def step(self):
        dut = self.dut
        if self.reading is not None:
            address = self.reading
            self.values[address] = signed(address, unsigned(dut.reg_rdata))
            if self.asked:
                self.answers.append([address, self.values[address]])
            self.reading = None
        dut.reg_write.value = 0
        if self.writes:
            address, value = self.writes.pop(0)
            dut.reg_addr.value = address
            dut.reg_wdata.value = value & 0xFFFF
            dut.reg_write.value = 1
            return
        self.asked = bool(self.reads)
        if self.reads:
            address = self.reads.pop(0)
        elif not self.polling:
            return
        else:
            address = POLLED[self.poll]
            self.poll = (self.poll + 1) % len(POLLED)
        dut.reg_addr.value = address
        self.reading = address

    def busy(self):
        return bool(self.writes or self.reads or self.reading is not None)


# ------------------------------------------------------------------------------
# Test
# ------------------------------------------------------------------------------

@cocotb.test()
async def loop(dut):
    job = json.loads(open(os.environ["LOOP_JOB"]).read())
    plants = {name: Plant(table) for name, table in job["plants"].items()}
    plant = PlantRun(plants[job["plant"]], job["seed"], job.get("pattern", "prbs31"))
    max_words = job["max_words"]
    trace_every = job.get("trace_every", 64)
    fail_words = job.get("fail_words", 256)
    schedule = list(job.get("events", []))
    record = job.get("record")

    # clocks and reset
    dut.rst_n.value = 0
    dut.slice_word.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_write.value = 0
    Clock(dut.ck0, 2 * HALF_UI_PS, unit="ps").start()
    await Timer(HALF_UI_PS, unit="ps")
    Clock(dut.ck180, 2 * HALF_UI_PS, unit="ps").start()
    await Timer(RESET_PS, unit="ps")
    dut.rst_n.value = 1

    port = RegisterPort(dut)
    last = {name: None for name in WATCHED}
    events, trace = [], []
    longest = max(job.get("words", 0), max_words + max(job.get("run_words", 0), fail_words))
    decisions = np.zeros(longest + len(REGISTERS) + 8, dtype=np.uint16)
    recorded_codes, recorded_decisions = [], []
    entered_run = entered_fail = None
    rearm = False
    end = None
    word = 0
    final = False

    while True:
        await RisingEdge(dut.word_clock)
        word += 1

        # codes that rx_top drives now
        ports = {name: unsigned(getattr(dut, name)) for name in PORTS}
        trim = trims_of(unsigned(dut.trim))
        decisions[word] = unsigned(dut.decisions)

        for name in WATCHED:
            if ports[name] != last[name]:
                events.append([word, name, ports[name]])
                last[name] = ports[name]
        # After a restart the sequence counts again once it has left run or fail
        if rearm:
            rearm = bool(ports["trained"] or ports["failed"])
        else:
            if ports["trained"] and entered_run is None:
                entered_run = word
            if ports["failed"] and entered_fail is None:
                entered_fail = word

        # scheduled writes, reads and plant swaps, in the job's order
        for event in [event for event in schedule if due(event, word, entered_run)]:
            schedule.remove(event)
            if "write" in event:
                port.writes.append(tuple(event["write"]))
            if "read" in event:
                port.reads.append(event["read"])
            if "swap" in event:
                plant.swap(plants[event["swap"]])
                events.append([word, "plant", event["swap"]])
            if "jump" in event:
                plant.jump(event["jump"])
                events.append([word, "jump", event["jump"]])
            if event.get("restart"):
                entered_run = entered_fail = None
                rearm = True

        # next word of the plant
        thermometer = plant.word(ports["pk_gain"], ports["lf_gain"], ports["offset"], trim,
                                 ports["cal_en"], ports["zero_en"])
        dut.slice_word.value = word_value(thermometer)
        if record and due(record, word, entered_run) and len(recorded_codes) < record["words"]:
            recorded_codes.append("".join(str(c) for c in thermometer.sum(axis=1)))
            recorded_decisions.append(decisions[word])

        port.step()

        if word % trace_every == 0:
            values = port.values
            trace.append([word, values.get(0x01, 0) & 7, values.get(0x01, 0) >> 7,
                          ports["pk_gain"], ports["lf_corner"],
                          ports["lf_gain"], ports["offset"], values.get(0x15), values.get(0x16),
                          values.get(0x17), values.get(0x18), ports["cal_en"], ports["zero_en"]]
                         + trim)

        # end of the run, then one read of every register
        if end is None:
            if entered_fail is not None and word >= entered_fail + fail_words:
                end = "fail_words"
            elif (entered_run is not None and "run_words" in job
                  and word >= entered_run + job["run_words"]):
                end = "run_words"
            elif "words" in job and word >= job["words"]:
                end = "words"
            elif word >= max_words and entered_run is None and entered_fail is None:
                end = "timeout"
            if end is not None:
                final_ports = dict(ports, trim=trim)
                final_word = word
                port.writes.clear()
                answers = list(port.answers)
                port.reads = list(REGISTERS.values())
                port.polling = False
                final = True
        elif final and not port.busy():
            break

    registers = {name: port.values.get(address) for name, address in REGISTERS.items()}
    result = {
        "complete":     True,
        "end":          end,
        "words":        final_word,
        "entered_run":  entered_run,
        "entered_fail": entered_fail,
        "ports":        final_ports,
        "registers":    registers,
        "trace_columns": ["word", "state", "flags", "pk_gain", "lf_corner", "lf_gain", "offset", "level",
                          "dfe_tap", "ffe_pre", "ffe_post", "cal_en", "zero_en"]
                         + [f"trim{k}" for k in range(14)],
        "trace":        trace,
        "events":       events,
        "reads":        answers,
    }
    result.update(run_errors(plant, decisions[1:final_word + 1], entered_run, final_word))
    if record:
        result["record"] = {"codes": "".join(recorded_codes),
                            "decisions": "".join(format_bits(value) for value in recorded_decisions)}
    usage = resource.getrusage(resource.RUSAGE_SELF)
    result["cpu_s"] = usage.ru_utime + usage.ru_stime
    with open(os.environ["LOOP_RESULT"], "w") as handle:
        json.dump(result, handle)


def due(event, word, entered_run):
    if "run_word" in event:
        return entered_run is not None and word >= entered_run + event["run_word"]
    return word >= event.get("word", 0)


def format_bits(value):
    """Decision bits of one word, bit 0 (the earliest) first."""
    return "".join(str((int(value) >> n) & 1) for n in range(WORD))


def run_errors(plant, decisions, entered_run, final_word):
    """Decisions against the bits sent, from the settled start of run to the end."""
    if entered_run is None or final_word - entered_run <= SETTLE_WORDS + 8:
        return {"run_errors": None, "run_bits": 0, "lag": None}
    received = np.unpackbits(decisions.astype("<u2").view(np.uint8), bitorder="little")
    sent = plant.sent
    start = (entered_run + SETTLE_WORDS) * WORD
    stop = final_word * WORD - MAX_LAG
    window = (start, min(start + ALIGN_BITS, stop))
    try:
        lag, _, _ = align(sent, received, window, MAX_LAG)
    except ValueError:
        return {"run_errors": None, "run_bits": stop - start, "lag": None}
    errors = int(np.count_nonzero(sent[start:stop] != received[start + lag:stop + lag]))
    return {"run_errors": errors, "run_bits": stop - start, "lag": lag}
