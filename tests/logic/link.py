# ---------------------------------------------------------------------------------------------
# link.py    Behavioural slice around ambl_core for cocotb
# ---------------------------------------------------------------------------------------------
import random
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from ambl import prbs  # noqa: E402

# ---------------------------------------------------------------------------------------------
# Constants of rtl/ambl_pkg.sv, typed in again so that a slip there shows here
# ---------------------------------------------------------------------------------------------
PERIOD_PS = 1250
RCK_PHASE_PS = 430

REG = {
    "CTRL": 0x00, "STATUS": 0x01, "ERR_CODE": 0x02, "PU_CODE": 0x03, "PD_CODE": 0x04,
    "VREF_NULL": 0x05, "VREF_CODE": 0x06, "DLY_CODE": 0x07, "SHIFT": 0x08, "BOOST": 0x09,
    "DLY_WINDOW": 0x0A, "VREF_WINDOW": 0x0B, "ERR_WORDS": 0x0C, "ERR_BITS": 0x0D,
    "CKO_TRIM": 0x0E, "CKO_EDGES": 0x0F, "DLY_COARSE": 0x10, "GUARD": 0x11,
    "OFS_E_TRIM": 0x12, "OFS_O_TRIM": 0x13, "OFS_E_EDGES": 0x14, "OFS_O_EDGES": 0x15,
}
REG_OK, REG_READ_ONLY, REG_NO_ADDR = 0, 1, 2

CTRL_START, CTRL_CAL, CTRL_DLY, CTRL_VREF, CTRL_ALIGN, CTRL_CLEAR = 1, 2, 4, 8, 16, 32
CTRL_ALL = CTRL_CAL | CTRL_DLY | CTRL_VREF | CTRL_ALIGN

ERR = {
    "NONE": 0, "ZQ_NULL": 1, "ZQ_PULL_UP": 2, "ZQ_PULL_DOWN": 3, "DLY_WINDOW": 4,
    "VREF_WINDOW": 5, "ALIGN_MARKER": 6, "RCK_TIMEOUT": 7, "CAL_TIMEOUT": 8,
    "DLY_TIMEOUT": 9, "VREF_TIMEOUT": 10, "ALIGN_TIMEOUT": 11, "MISSION_TIMEOUT": 12,
    "ABORT_TIMEOUT": 13, "CKO_RANGE": 14, "GUARD_WINDOW": 15, "OFS_RANGE": 16,
}
NAMES = {code: name for name, code in ERR.items()}
SEQ_MISSION, SEQ_ERROR, SEQ_IDLE = 7, 9, 0
STATUS_BUSY, STATUS_LOCK, STATUS_ERROR = 0x10, 0x20, 0x40
SEQ_RCK_WAIT, SEQ_CAL, SEQ_DLY_TRAIN, SEQ_VREF_TRAIN, SEQ_ALIGN, SEQ_ABORT = 2, 3, 4, 5, 6, 8
SEQ_TRAINING = (SEQ_DLY_TRAIN, SEQ_VREF_TRAIN)

# time-outs of seq, clk800 cycles
TIMEOUT = {
    "RCK_TIMEOUT": (SEQ_RCK_WAIT, 64), "CAL_TIMEOUT": (SEQ_CAL, 8192),
    "DLY_TIMEOUT": (SEQ_DLY_TRAIN, 96000), "VREF_TIMEOUT": (SEQ_VREF_TRAIN, 19000),
    "ALIGN_TIMEOUT": (SEQ_ALIGN, 2400), "MISSION_TIMEOUT": (SEQ_MISSION, 256),
    "ABORT_TIMEOUT": (SEQ_ABORT, 1024),
}

MARKER = 0x1E6B
TRIM_MID = 32

# eye_train's phases (phase_q)
(PH_DLY, PH_HEIGHT, PH_GUARD_FIRST, PH_GUARD_LAST, PH_CKO_FIRST, PH_CKO_LAST, PH_VREF,
 PH_OFS_FIRST, PH_OFS_LAST, PH_END) = range(10)
PRBS_SEED_WORDS = prbs.prbs7_words  # the generator resets to all ones, as the lane's default

# ---------------------------------------------------------------------------------------------
# Replica and comparator
# ---------------------------------------------------------------------------------------------
VDD = 0.7
RZQ_OHM = 50.0


def vref_volts(code):
    return (0.25 + code / 128.0) * VDD


class Replica:
    """Two-node replica: leg A against RZQ on zq, leg B against the pull-down leg on zq_int.

    seg_pu_ohm, seg_pd_ohm: one segment's resistance (code n enables n + 1 segments).
    offset_v: added to cmp_in by the comparator. hysteresis_v: the comparator's trip lies
    hysteresis_v / 2 above vref after a 0 and as far below it after a 1, so a decision holds
    inside that band. rzq_ohm None is an open RZQ; pd_open a pull-down leg that never conducts;
    stuck forces the decision.
    """

    def __init__(self, seg_pu_ohm=2150.0, seg_pd_ohm=2300.0, offset_v=0.0, hysteresis_v=0.0,
                 rzq_ohm=RZQ_OHM, pd_open=False, stuck=None):
        self.seg_pu_ohm = seg_pu_ohm
        self.seg_pd_ohm = seg_pd_ohm
        self.offset_v = offset_v
        self.hysteresis_v = hysteresis_v
        self.rzq_ohm = rzq_ohm
        self.pd_open = pd_open
        self.stuck = stuck
        self.last = 0

    def r_pu(self, code):
        return self.seg_pu_ohm / (code + 1)

    def r_pd(self, code):
        return self.seg_pd_ohm / (code + 1)

    def cmp_in(self, sel_mid, sel_pd, pu, pd):
        if sel_mid:
            return VDD / 2
        if sel_pd:
            if self.pd_open:
                return VDD
            return VDD * self.r_pd(pd) / (self.r_pu(pu) + self.r_pd(pd))
        if self.rzq_ohm is None:
            return VDD
        return VDD * self.rzq_ohm / (self.rzq_ohm + self.r_pu(pu))

    def decision(self, sel_mid, sel_pd, pu, pd, vref_code):
        """One clocked decision; it moves the trip for the next one."""
        if self.stuck is not None:
            return self.stuck
        trip = vref_volts(vref_code) + (-0.5 if self.last else 0.5) * self.hysteresis_v
        self.last = int(self.cmp_in(sel_mid, sel_pd, pu, pd) + self.offset_v > trip)
        return self.last

    def ideal_codes(self):
        """The pull-up and pull-down codes nearest to the nominal RZQ."""
        pu = min(range(64), key=lambda n: abs(self.r_pu(n) - RZQ_OHM))
        pd = min(range(64), key=lambda m: abs(self.r_pd(m) - RZQ_OHM))
        return pu, pd

    def expected_codes(self):
        """The codes of zq_cal's search worked here, or the failing step: the null and the
        pull-down count up from code 0, the pull-up down from code 63, each until a 0."""
        saved, self.last = self.last, 0

        def first_zero(codes, decide):
            for code in codes:
                if not decide(code):
                    return code
            return None

        try:
            null = first_zero(range(64), lambda c: self.decision(1, 0, 0, 0, c))
            if null in (None, 0, 63):
                return "ZQ_NULL", None
            pu = first_zero(range(63, -1, -1), lambda n: self.decision(0, 0, n, 0, null))
            if pu in (None, 0, 63):
                return "ZQ_PULL_UP", None
            pd = first_zero(range(64), lambda m: self.decision(0, 1, pu, m, null))
            if pd in (None, 0, 63):
                return "ZQ_PULL_DOWN", None
            return "NONE", (null, pu, pd)
        finally:
            self.last = saved


# ---------------------------------------------------------------------------------------------
# Receiver
# ---------------------------------------------------------------------------------------------
VREF_STEP_MV = 1000.0 * VDD / 128
UI_PS = 78.125
DLY_STEP_PS = UI_PS / 40
CKO_STEP_PS = 1.5
OFS_STEP_MV = 2.1
TRIM_CODES = 64


def inside(x, window):
    return window[0] - 1e-9 <= x <= window[1] + 1e-9


def linear_ofs_trim(step_mv=OFS_STEP_MV):
    """An offset trim table of equal steps: the trip point's change (mV) at each code."""
    return [step_mv * (code - TRIM_MID) for code in range(TRIM_CODES)]


class Receiver:
    """The line from tx_word_o to rx_word_i: latency, bit offset, open window, stuck data.

    The raw word j starts at line bit 16 (j - latency) + offset + dly // codes_per_bit, so a
    sweep of the delay code slips the word by one bit every codes_per_bit codes. The eye is ck_e's
    sampler's at trim code 32: open between vref codes vref_window, and between delay codes
    dly_window at the middle of vref_window, each delay edge moving inward by its own slope
    (edge_slopes, delay codes a vref code) as the level leaves the middle. Outside its own eye
    each of a sampler's bits is flipped with probability p_flip. ck_o's sampler samples skew_ps
    late, cko_step_ps later a ck_o trim code (dly_step_ps a delay code). Each sampler's trip
    lies its own offset above vref (a vref code is vdd/128), moved by ofs_trim_mv[code] of its
    offset trim code (a rising table, 0 at code 32; linear at OFS_STEP_MV a code if None).
    flip_mask and flip_words set one bit in each of the next flip_words words where it is 0.
    """

    def __init__(self, offset=0, latency=3, dly_window=(0, 127), vref_window=(0, 63),
                 codes_per_bit=40, p_flip=0.25, seed=1, skew_ps=0.0, offset_e_mv=0.0,
                 offset_o_mv=0.0, edge_slopes=(0.0, 0.0), dly_step_ps=DLY_STEP_PS,
                 cko_step_ps=CKO_STEP_PS, ofs_trim_mv=None):
        self.offset = offset
        self.latency = latency
        self.dly_window = dly_window
        self.vref_window = vref_window
        self.codes_per_bit = codes_per_bit
        self.p_flip = p_flip
        self.rng = random.Random(seed)
        self.skew_ps = skew_ps
        self.offset_mv = {"e": offset_e_mv, "o": offset_o_mv}
        self.edge_slopes = edge_slopes
        self.dly_step_ps = dly_step_ps
        self.cko_step_ps = cko_step_ps
        self.ofs_trim_mv = list(ofs_trim_mv) if ofs_trim_mv is not None else linear_ofs_trim()
        if len(self.ofs_trim_mv) != TRIM_CODES or self.ofs_trim_mv[TRIM_MID] != 0.0:
            raise ValueError("an offset trim table holds 64 values and 0 at code 32")
        self.stuck = None
        self.flip_mask = 0
        self.flip_words = 0
        self.bits = []

    def skew_left_ps(self, cko):
        """ck_o's sampling instant minus ck_e's at a trim code."""
        return self.skew_ps + (cko - TRIM_MID) * self.cko_step_ps

    def offset_left_mv(self, sampler, ofs):
        """A sampler's trip above vref at an offset trim code."""
        return self.offset_mv[sampler] + self.ofs_trim_mv[ofs]

    def ideal_ofs(self, sampler, vref):
        """The real-valued offset trim code that puts a sampler's trip on the eye's middle level
        at a vref code, read between the table's codes."""
        want = (sum(self.vref_window) / 2 - vref) * VREF_STEP_MV - self.offset_mv[sampler]
        table = self.ofs_trim_mv
        if not table[0] <= want <= table[-1]:
            return None
        for code in range(TRIM_CODES - 1):
            if table[code] <= want <= table[code + 1]:
                return code + (want - table[code]) / (table[code + 1] - table[code])
        return None

    def delay_edges(self, level):
        """The eye's first and last delay edges (real codes) at a real vref level."""
        away = abs(level - sum(self.vref_window) / 2)
        return (self.dly_window[0] + self.edge_slopes[0] * away,
                self.dly_window[1] - self.edge_slopes[1] * away)

    def eye_open(self, dly, level):
        first, last = self.delay_edges(level)
        return inside(level, self.vref_window) and inside(dly, (first, last))

    def open_at(self, dly, vref, cko=TRIM_MID, ofs_e=TRIM_MID, ofs_o=TRIM_MID):
        """Whether ck_e's and ck_o's samplers read clean bits."""
        open_e = self.eye_open(dly, vref + self.offset_left_mv("e", ofs_e) / VREF_STEP_MV)
        open_o = self.eye_open(dly + self.skew_left_ps(cko) / self.dly_step_ps,
                               vref + self.offset_left_mv("o", ofs_o) / VREF_STEP_MV)
        return open_e, open_o

    def word(self, tx_word, dly, vref, cko=TRIM_MID, ofs_e=TRIM_MID, ofs_o=TRIM_MID):
        self.bits.extend((tx_word >> k) & 1 for k in range(16))
        start = 16 * (len(self.bits) // 16 - 1 - self.latency) + self.offset
        if self.codes_per_bit:
            start += dly // self.codes_per_bit
        if start < 0:
            return 0
        word = 0
        for k in range(16):
            word |= self.bits[start + k] << k
        if self.stuck is not None:
            return self.stuck
        # odd word bits are ck_e's sampler's, even ones ck_o's
        open_e, open_o = self.open_at(dly, vref, cko, ofs_e, ofs_o)
        for k in range(16):
            if not (open_e if k % 2 else open_o) and self.rng.random() < self.p_flip:
                word ^= 1 << k
        # a 0 set to 1, so that no flip can make a run of seven zeros (a loss of lock)
        if self.flip_words and not word & self.flip_mask:
            word |= self.flip_mask
            self.flip_words -= 1
        # keep the history short
        if len(self.bits) > 4096:
            del self.bits[:2048]
        return word


def ofs_search(passes, start, last):
    """The edge code where an offset trim search from start turns. At the first edge a passing
    code steps down until a code fails and a failing one up until a code passes, at the last
    edge the other way; the edge is the passing code of the two. None past an end of the range."""
    step = 1 if last else -1
    code = start
    if passes(code):
        while 0 <= code + step < TRIM_CODES and passes(code + step):
            code += step
        return code if 0 <= code + step < TRIM_CODES else None
    while 0 <= code - step < TRIM_CODES and not passes(code - step):
        code -= step
    return code - step if 0 <= code - step < TRIM_CODES else None


def expected_ofs(rx, dly, cko, vref_first, vref_last):
    """Each sampler's offset trim edges and code as eye_train finds them at the trained delay
    and ck_o trim codes: the first edge at vref_first, the last at the code as far above the
    window's centre, and the code midway, rounded half up."""
    centre = vref_first + (vref_last - vref_first) // 2
    mirror = 2 * centre - vref_first
    found = {}
    for index, sampler in enumerate("eo"):
        def passes(level):
            return lambda code: rx.open_at(dly, level, cko, **{f"ofs_{sampler}": code})[index]
        first = ofs_search(passes(vref_first), TRIM_MID, False)
        last = ofs_search(passes(mirror), first, True) if first is not None else None
        middle = (first + last + 1) // 2 if last is not None else None
        found[sampler] = (first, last, middle)
    return found


# ---------------------------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------------------------
# the training's vref code, ahead of the calibration's mux
CODES = ("dly_code_o", "train_vref", "cko_trim_o", "ofs_e_o", "ofs_o_o")


class Link:
    def __init__(self, dut, receiver=None, replica=None):
        self.dut = dut
        self.rx = receiver or Receiver()
        self.replica = replica or Replica()
        self.rck_clock = None
        self.rck_running = False
        self.steps = []
        self.dly_trace = []
        self.code_steps = {name: [] for name in CODES}
        self.code_trace = {name: [] for name in CODES}
        self.states = []
        self.last_done_ps = None

    async def start(self, rck=True, cal=True):
        dut = self.dut
        dut.rst_ni.value = 0
        dut.reg_addr_i.value = 0
        dut.reg_wdata_i.value = 0
        dut.reg_write_i.value = 0
        dut.reg_read_i.value = 0
        dut.cmp_i.value = 0
        dut.rx_word_i.value = 0
        dut.rck_i.value = 0
        dut.clk800_i.value = 0
        Clock(dut.clk800_i, PERIOD_PS, unit="ps").start()
        if rck:
            await self.start_rck()
        cocotb.start_soon(self._receive())
        cocotb.start_soon(self._watch_training())
        if cal:
            cocotb.start_soon(self._compare())
        for _ in range(4):
            await FallingEdge(dut.clk800_i)
        dut.rst_ni.value = 1
        for _ in range(4):
            await FallingEdge(dut.clk800_i)

    async def start_rck(self):
        await Timer(RCK_PHASE_PS, unit="ps")
        self.rck_clock = Clock(self.dut.rck_i, PERIOD_PS, unit="ps")
        self.rck_clock.start()
        self.rck_running = True

    def stop_rck(self):
        self.rck_clock.stop()
        self.rck_running = False
        self.dut.rck_i.value = 0

    async def _receive(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.rck_i)
            dut.rx_word_i.value = self.rx.word(
                int(dut.tx_word_o.value), int(dut.dly_code_o.value), int(dut.vref_code_o.value),
                int(dut.cko_trim_o.value), int(dut.ofs_e_o.value), int(dut.ofs_o_o.value))

    async def _compare(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.clk800_i)
            if int(dut.cal_en_o.value):
                dut.cmp_i.value = self.replica.decision(
                    int(dut.sel_mid_o.value), int(dut.sel_pd_o.value), int(dut.pu_code_o.value),
                    int(dut.pd_code_o.value), int(dut.vref_code_o.value))
            else:
                dut.cmp_i.value = 0

    # The bench reads these lines from the simulator's log. A training aborted by a new start
    # is not reported, and one stopped by a time-out of seq is reported with its error.
    async def _watch_training(self):
        dut = self.dut
        state, began = int(dut.u_seq.state_q.value), None
        while True:
            await dut.u_seq.state_q.value_change
            now = int(dut.u_seq.state_q.value)
            if now in SEQ_TRAINING and state not in SEQ_TRAINING:
                began = get_sim_time(unit="ps")
            elif state in SEQ_TRAINING and now not in SEQ_TRAINING and now != SEQ_ABORT:
                await Timer(1, unit="ps")
                error = NAMES.get(int(dut.err_o.value), "?") if now == SEQ_ERROR else "NONE"
                dut._log.info(f"train_us = {(get_sim_time(unit='ps') - began) / 1e6:.3f} "
                              f"error {error}")
            state = now

    async def watch_dly(self):
        """Record every change of the delay code (the DR1 check reads self.steps)."""
        dut = self.dut
        last = int(dut.dly_code_o.value)
        self.dly_trace.append(last)
        while True:
            await dut.dly_code_o.value_change
            now = int(dut.dly_code_o.value)
            self.steps.append(now - last)
            self.dly_trace.append(now)
            last = now

    async def watch_codes(self):
        """Record every change of each code driven to the slice."""
        for name in CODES:
            cocotb.start_soon(self._watch_code(name))
        await Timer(1, unit="ps")

    async def _watch_code(self, name):
        signal = getattr(self.dut, name)
        last = int(signal.value)
        self.code_trace[name].append(last)
        while True:
            await signal.value_change
            now = int(signal.value)
            self.code_steps[name].append(now - last)
            self.code_trace[name].append(now)
            last = now

    def codes_stepped(self):
        """The codes whose changes were not all single steps."""
        return [name for name, steps in self.code_steps.items()
                if any(abs(step) != 1 for step in steps)]

    async def watch_state(self):
        """Record (time in ps, state) at every change of seq's state."""
        dut = self.dut
        while True:
            await dut.u_seq.state_q.value_change
            self.states.append((get_sim_time(unit="ps"), int(dut.u_seq.state_q.value)))

    async def watch_done(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.u_meas_req.done_o)
            self.last_done_ps = get_sim_time(unit="ps")

    def cycles_in(self, state, until):
        """Cycles from the last entry into state to the first entry into until after it."""
        entries = [t for t, s in self.states if s == state]
        assert entries, f"state {state} never entered"
        ends = [t for t, s in self.states if s == until and t > entries[-1]]
        assert ends, f"state {until} not entered after {state}"
        return round((ends[0] - entries[-1]) / PERIOD_PS)

    async def cycles(self, n):
        for _ in range(n):
            await FallingEdge(self.dut.clk800_i)

    async def write(self, name, value):
        dut = self.dut
        await FallingEdge(dut.clk800_i)
        dut.reg_addr_i.value = REG[name] if isinstance(name, str) else name
        dut.reg_wdata_i.value = value
        dut.reg_write_i.value = 1
        await FallingEdge(dut.clk800_i)
        dut.reg_write_i.value = 0
        return int(dut.reg_error_o.value)

    async def read(self, name):
        dut = self.dut
        await FallingEdge(dut.clk800_i)
        dut.reg_addr_i.value = REG[name] if isinstance(name, str) else name
        dut.reg_read_i.value = 1
        await FallingEdge(dut.clk800_i)
        dut.reg_read_i.value = 0
        return int(dut.reg_rdata_o.value), int(dut.reg_error_o.value)

    async def value(self, name):
        data, error = await self.read(name)
        assert error == REG_OK, f"read of {name} gave register error {error}"
        return data

    async def run(self, ctrl, limit_cycles, until=(SEQ_MISSION, SEQ_ERROR), start=True):
        """Start the sequence with the given stage enables (unless it runs already) and wait for
        one of the states."""
        if start:
            await self.write("CTRL", ctrl | CTRL_START)
        for _ in range(limit_cycles // 64 + 1):
            await self.cycles(64)
            if int(self.dut.u_seq.state_q.value) in until:
                return int(self.dut.u_seq.state_q.value)
        raise AssertionError(f"sequence not in {until} after {limit_cycles} cycles")
