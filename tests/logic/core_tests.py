# ---------------------------------------------------------------------------------------------
# core_tests.py    Self-checking cocotb tests of ambl_core
# ---------------------------------------------------------------------------------------------
import math

import cocotb
from cocotb.handle import Force, Release
from cocotb.triggers import RisingEdge, Timer

from link import (CTRL_ALIGN, CTRL_ALL, CTRL_CAL, CTRL_CLEAR, CTRL_DLY, CTRL_VREF, ERR,
                  MARKER, PERIOD_PS, PH_CKO_FIRST, PH_CKO_LAST, PH_DLY, PH_GUARD_FIRST,
                  PH_GUARD_LAST, PRBS_SEED_WORDS, REG_NO_ADDR, REG_OK, REG_READ_ONLY, SEQ_ALIGN,
                  SEQ_CAL, SEQ_DLY_TRAIN, SEQ_ERROR, SEQ_MISSION, STATUS_ERROR, STATUS_LOCK,
                  TIMEOUT, TRIM_MID, Link, Receiver, Replica)

OUTPUTS = [
    "reg_rdata_o", "reg_error_o", "tx_word_o", "cal_en_o", "sel_mid_o", "sel_pd_o",
    "pu_code_o", "pd_code_o", "vref_code_o", "dly_code_o", "cko_trim_o", "bst_o", "bdly_o", "div_rst_no", "mission_o", "lock_o", "err_o",
]

# bounds of the stages in clk800 cycles (training within 40 us is 32 000)
TRAIN_LIMIT = 40000
ALIGN_LIMIT = 4000

# eye_train's state while it waits for a measurement, when its codes stand still
EYE_MEASURE = 3


def unknown_outputs(dut):
    return [f"{name}={getattr(dut, name).value}" for name in OUTPUTS
            if not getattr(dut, name).value.is_resolvable]


async def measurements(link, n):
    for _ in range(n):
        await RisingEdge(link.dut.u_meas_req.done_o)
    await link.cycles(2)


async def locked_without_errors(link):
    await measurements(link, 3)
    assert await link.value("STATUS") & STATUS_LOCK
    assert await link.value("ERR_WORDS") == 0


def check_timeout(link, error):
    """The error came exactly when its own count ran out (within the crossing's few cycles)."""
    state, count = TIMEOUT[error]
    if state == SEQ_MISSION:
        error_ps = [t for t, s in link.states if s == SEQ_ERROR][-1]
        cycles = round((error_ps - link.last_done_ps) / PERIOD_PS)
    else:
        cycles = link.cycles_in(state, SEQ_ERROR)
    link.dut._log.info(f"{error} after {cycles} cycles (count {count})")
    assert count <= cycles <= count + 3, f"{error} after {cycles} cycles, not {count}"


def dr1_ok(link):
    """Every delay-code change is one step."""
    return all(abs(step) == 1 for step in link.steps)


# ---------------------------------------------------------------------------------------------
# Reset
# ---------------------------------------------------------------------------------------------
@cocotb.test()
async def reset_outputs_known(dut):
    """Every output is 0 or 1 during reset (no clock yet) and after it, with rck stopped too."""
    dut.rst_ni.value = 0
    for name in ("reg_addr_i", "reg_wdata_i", "reg_write_i", "reg_read_i", "cmp_i",
                 "rx_word_i", "rck_i", "clk800_i"):
        getattr(dut, name).value = 0
    await Timer(1, unit="ns")
    assert not unknown_outputs(dut), f"unknown in reset: {unknown_outputs(dut)}"

    link = Link(dut)
    await link.start(rck=False)
    for _ in range(20):
        await link.cycles(1)
        assert not unknown_outputs(dut), f"unknown after reset: {unknown_outputs(dut)}"

    await link.start_rck()
    for _ in range(40):
        await link.cycles(1)
        assert not unknown_outputs(dut), f"unknown with rck: {unknown_outputs(dut)}"
    assert int(dut.cal_en_o.value) == 0
    assert int(dut.div_rst_no.value) == 1
    assert int(dut.vref_code_o.value) == 32
    assert int(dut.dly_code_o.value) == 0
    assert int(dut.cko_trim_o.value) == TRIM_MID


# ---------------------------------------------------------------------------------------------
# Registers
# ---------------------------------------------------------------------------------------------
@cocotb.test()
async def register_access(dut):
    """Reset values, a read-write register, a write to a read-only and to a missing address."""
    link = Link(dut)
    await link.start()

    assert await link.value("CTRL") == 0x001E
    assert await link.value("STATUS") == 0
    assert await link.value("BOOST") == 0x0003
    assert (int(dut.bst_o.value), int(dut.bdly_o.value)) == (3, 0)

    assert await link.write("BOOST", 0xFFFF) == REG_OK
    assert await link.value("BOOST") == 0x031F
    assert await link.write("BOOST", 0x0215) == REG_OK
    assert await link.value("BOOST") == 0x0215
    assert (int(dut.bst_o.value), int(dut.bdly_o.value)) == (0x15, 2)

    before = await link.value("PU_CODE")
    assert await link.write("PU_CODE", 0x0025) == REG_READ_ONLY
    assert await link.value("PU_CODE") == before
    assert await link.write("STATUS", 0xFFFF) == REG_READ_ONLY
    assert await link.write("ERR_WORDS", 0x0001) == REG_READ_ONLY

    assert await link.value("CKO_TRIM") == TRIM_MID
    assert await link.write("CKO_TRIM", 0x0011) == REG_READ_ONLY
    assert await link.value("CKO_TRIM") == TRIM_MID
    for name in ("CKO_EDGES", "DLY_COARSE", "GUARD"):
        assert await link.value(name) == 0
        assert await link.write(name, 0x0101) == REG_READ_ONLY
        assert await link.value(name) == 0

    assert await link.write(0x40, 0x1234) == REG_NO_ADDR
    assert await link.write(0x12, 0x1234) == REG_NO_ADDR
    data, error = await link.read(0x40)
    assert error == REG_NO_ADDR
    data, error = await link.read("DLY_CODE")
    assert (data, error) == (0, REG_OK)
    assert await link.value("BOOST") == 0x0215


# ---------------------------------------------------------------------------------------------
# PRBS
# ---------------------------------------------------------------------------------------------
@cocotb.test()
async def prbs_generator_sequence(dut):
    """The words are x^7 + x^6 + 1 from the all-ones seed, bit 0 first (the lane's reference)."""
    link = Link(dut)
    await link.start()
    words = []
    for _ in range(140):
        await link.cycles(1)
        words.append(int(dut.tx_word_o.value))
    reference = list(PRBS_SEED_WORDS(300))
    first = reference.index(words[0])
    assert first < 10, f"generator word {words[0]:#06x} is word {first} of the reference"
    assert words == reference[first:first + len(words)]
    assert words[127:] == words[:len(words) - 127], "period is not 127 words"


@cocotb.test()
async def prbs_lock_and_bit_flags(dut):
    """Lock on a clean link; one flipped bit gives exactly its own flag and one word, and a bit
    flipped in 150 words running counts exactly 150 (no word goes unchecked between counts)."""
    link = Link(dut)
    await link.start()
    assert await link.run(0, 2000) == SEQ_MISSION
    await measurements(link, 3)
    status = await link.value("STATUS")
    assert status & STATUS_LOCK, f"no lock on a clean link, status {status:#x}"
    assert await link.value("ERR_WORDS") == 0

    for bit in (3, 12):
        assert await link.write("CTRL", CTRL_CLEAR) == REG_OK
        link.rx.flip_mask, link.rx.flip_words = 1 << bit, 1
        await measurements(link, 3)
        assert await link.value("ERR_BITS") == 1 << bit
        assert await link.value("ERR_WORDS") == 1
        assert await link.value("STATUS") & STATUS_LOCK

    assert await link.write("CTRL", CTRL_CLEAR) == REG_OK
    link.rx.flip_mask, link.rx.flip_words = 1 << 7, 150
    await measurements(link, 5)
    assert link.rx.flip_words == 0
    assert await link.value("ERR_WORDS") == 150
    assert await link.value("ERR_BITS") == 1 << 7


@cocotb.test()
async def prbs_stuck_low_loses_lock(dut):
    """A stuck-low input drops lock and counts errors; it never reads as error-free."""
    link = Link(dut)
    await link.start()
    assert await link.run(0, 2000) == SEQ_MISSION
    await measurements(link, 3)
    assert await link.value("STATUS") & STATUS_LOCK

    link.rx.stuck = 0x0000
    await measurements(link, 2)
    assert not await link.value("STATUS") & STATUS_LOCK
    count = await link.value("ERR_WORDS")
    assert count >= 64, f"only {count} error words on a dead input"
    await measurements(link, 2)
    assert await link.value("ERR_WORDS") > count
    assert await link.value("ERR_BITS") == 0xFFFF


@cocotb.test()
async def prbs_stuck_high_loses_lock(dut):
    """A stuck-high input drops lock and counts errors."""
    link = Link(dut)
    await link.start()
    assert await link.run(0, 2000) == SEQ_MISSION
    await measurements(link, 3)
    assert await link.value("STATUS") & STATUS_LOCK

    link.rx.stuck = 0xFFFF
    await measurements(link, 2)
    assert not await link.value("STATUS") & STATUS_LOCK
    count = await link.value("ERR_WORDS")
    assert count >= 16, f"only {count} error words on a stuck-high input"
    await measurements(link, 2)
    assert await link.value("ERR_WORDS") > count


@cocotb.test()
async def prbs_dead_link_never_locks(dut):
    """A link that is stuck low from the start never locks (the checker seeds only from a
    non-zero state)."""
    link = Link(dut)
    link.rx.stuck = 0x0000
    await link.start()
    assert await link.run(0, 2000) == SEQ_MISSION
    await measurements(link, 4)
    assert not await link.value("STATUS") & STATUS_LOCK
    assert await link.value("ERR_WORDS") >= 64


# ---------------------------------------------------------------------------------------------
# Calibration
# ---------------------------------------------------------------------------------------------
async def calibrate(dut, replica, link=None):
    if link is None:
        link = Link(dut, replica=replica)
        await link.start()
    link.replica = replica
    state = await link.run(CTRL_CAL, 12000)
    return link, state


@cocotb.test()
async def calibration_succeeds(dut):
    """Offset and hysteresis nulled: pull-up and pull-down within one code of the codes nearest
    to RZQ, with either offset sign."""
    link = None
    for offset_v in (0.018, -0.013):
        replica = Replica(offset_v=offset_v, hysteresis_v=0.015)
        outcome, codes = replica.expected_codes()
        assert outcome == "NONE"
        link, state = await calibrate(dut, replica, link)
        assert state == SEQ_MISSION, f"offset {offset_v}: state {state}"
        assert await link.value("ERR_CODE") == ERR["NONE"]
        assert int(dut.cal_en_o.value) == 0, "replica left on in mission mode"

        found = [await link.value(name) for name in ("VREF_NULL", "PU_CODE", "PD_CODE")]
        ideal_pu, ideal_pd = replica.ideal_codes()
        assert abs(found[1] - ideal_pu) <= 1, f"pull-up code {found[1]}, ideal {ideal_pu}"
        assert abs(found[2] - ideal_pd) <= 1, f"pull-down code {found[2]}, ideal {ideal_pd}"
        assert found == list(codes), f"codes {found}, the search gives {codes}"
        r_pu, r_pd = replica.r_pu(found[1]), replica.r_pd(found[2])
        assert 47.0 <= r_pu <= 53.0, f"pull-up {r_pu:.1f} ohm at offset {offset_v}"
        assert 47.0 <= r_pd <= 53.0, f"pull-down {r_pd:.1f} ohm at offset {offset_v}"


@cocotb.test()
async def calibration_comparator_never_flips(dut):
    """A comparator stuck high: the offset search ends at code 63 and seq stops with its error."""
    link, state = await calibrate(dut, Replica(stuck=1))
    assert state == SEQ_ERROR
    assert await link.value("ERR_CODE") == ERR["ZQ_NULL"]
    assert await link.value("VREF_NULL") == 63
    assert int(dut.cal_en_o.value) == 0
    assert int(dut.err_o.value) == ERR["ZQ_NULL"]


@cocotb.test()
async def calibration_rzq_open(dut):
    """No reference resistor: zq never falls below vref and the pull-up search ends at code 0."""
    link, state = await calibrate(dut, Replica(rzq_ohm=None))
    assert state == SEQ_ERROR
    assert await link.value("ERR_CODE") == ERR["ZQ_PULL_UP"]
    assert await link.value("PU_CODE") == 0
    assert int(dut.cal_en_o.value) == 0


@cocotb.test()
async def calibration_rzq_shorted(dut):
    """The zq pin shorted to ground: zq is below vref at code 63 and the pull-up search stops
    there."""
    link, state = await calibrate(dut, Replica(rzq_ohm=0.0))
    assert state == SEQ_ERROR
    assert await link.value("ERR_CODE") == ERR["ZQ_PULL_UP"]
    assert await link.value("PU_CODE") == 63
    assert int(dut.cal_en_o.value) == 0


@cocotb.test()
async def calibration_pull_down_open(dut):
    """A pull-down leg that never conducts: the pull-down search ends at code 63."""
    link, state = await calibrate(dut, Replica(pd_open=True))
    assert state == SEQ_ERROR
    assert await link.value("ERR_CODE") == ERR["ZQ_PULL_DOWN"]
    assert await link.value("PD_CODE") == 63
    assert int(dut.cal_en_o.value) == 0


# ---------------------------------------------------------------------------------------------
# Training
# ---------------------------------------------------------------------------------------------
@cocotb.test()
async def training_known_window(dut):
    """The trained codes are the centres of a window that the test knows, reached step by step."""
    rx = Receiver(offset=5, dly_window=(37, 80), vref_window=(19, 46))
    link = Link(dut, receiver=rx)
    await link.start()
    cocotb.start_soon(link.watch_dly())
    assert await link.run(CTRL_DLY | CTRL_VREF | CTRL_ALIGN, TRAIN_LIMIT) == SEQ_MISSION
    assert await link.value("DLY_COARSE") == (80 << 8) | 37
    assert await link.value("GUARD") == (32 << 8) | 6
    assert await link.value("DLY_WINDOW") == (80 << 8) | 37
    assert await link.value("VREF_WINDOW") == (46 << 8) | 19
    assert await link.value("DLY_CODE") == 58
    assert await link.value("VREF_CODE") == 32
    assert int(dut.dly_code_o.value) == 58 and int(dut.vref_code_o.value) == 32
    assert dr1_ok(link), "delay code jumped"
    assert max(link.dly_trace) == 127
    await locked_without_errors(link)


@cocotb.test()
async def training_window_at_the_top(dut):
    """A window that ends at the last codes is taken whole, and its centre rounds down."""
    rx = Receiver(offset=0, dly_window=(100, 127), vref_window=(0, 63), codes_per_bit=0)
    link = Link(dut, receiver=rx)
    await link.start()
    assert await link.run(CTRL_DLY, TRAIN_LIMIT) == SEQ_MISSION
    assert await link.value("DLY_COARSE") == (127 << 8) | 100
    assert await link.value("DLY_WINDOW") == (127 << 8) | 100
    assert await link.value("DLY_CODE") == 113


@cocotb.test()
async def training_empty_window(dut):
    """A receiver that never passes: each sweep reports an empty window."""
    rx = Receiver(vref_window=(70, 80))
    link = Link(dut, receiver=rx)
    await link.start()
    assert await link.run(CTRL_VREF, TRAIN_LIMIT) == SEQ_ERROR
    assert await link.value("ERR_CODE") == ERR["VREF_WINDOW"]
    assert await link.run(CTRL_DLY, TRAIN_LIMIT) == SEQ_ERROR
    assert await link.value("ERR_CODE") == ERR["DLY_WINDOW"]
    await link.cycles(600)
    assert int(dut.dly_code_o.value) == 0


@cocotb.test()
async def delay_walk_relocks_every_code(dut):
    """DR1: the delay code walks 0 to 127 and back one step at a time; the checker locks again
    at every code, across the bit slips that the sweep makes."""
    rx = Receiver(offset=3, codes_per_bit=24)
    link = Link(dut, receiver=rx)
    await link.start()
    cocotb.start_soon(link.watch_dly())

    results = {}

    async def record():
        while True:
            await RisingEdge(dut.u_meas_req.done_o)
            if int(dut.u_eye_train.phase_q.value) == PH_DLY:
                results[int(dut.dly_code_o.value)] = (int(dut.u_meas_req.locked_o.value),
                                                      int(dut.u_meas_req.pass_o.value))

    cocotb.start_soon(record())
    assert await link.run(CTRL_DLY, TRAIN_LIMIT) == SEQ_MISSION
    assert sorted(results) == list(range(128)), f"codes measured: {sorted(results)[:5]}..."
    failed = [code for code, (locked, passed) in results.items() if (locked, passed) != (3, 3)]
    assert not failed, f"no lock of both checkers at codes {failed}"
    assert await link.value("DLY_CODE") == 63

    # to the coarse centre, the guarded sweep's ends, the trim searches' edges, the centre
    down, up = list(range(126, -1, -1)), list(range(1, 128))
    walks = (list(range(128)) + list(range(126, 62, -1)) + list(range(62, -1, -1)) + up + down
             + up + list(range(126, 62, -1)))
    assert link.dly_trace[:len(walks)] == walks

    # a new start walks it back to 0 before the next sweep
    assert await link.run(CTRL_DLY, TRAIN_LIMIT) == SEQ_MISSION
    assert dr1_ok(link), "delay code jumped"
    assert 0 in link.dly_trace[len(walks):], "the second sweep did not start from 0"


@cocotb.test()
async def restart_during_training(dut):
    """A new start in the middle of the delay sweep walks the code back one step at a time and
    the new run trains to the same centre."""
    rx = Receiver(offset=9, dly_window=(37, 80), vref_window=(19, 46))
    link = Link(dut, receiver=rx)
    await link.start()
    cocotb.start_soon(link.watch_dly())
    await link.write("CTRL", CTRL_DLY | CTRL_VREF | CTRL_ALIGN | 1)
    while int(dut.dly_code_o.value) < 50:
        await link.cycles(16)
    assert await link.run(CTRL_DLY | CTRL_VREF | CTRL_ALIGN, TRAIN_LIMIT) == SEQ_MISSION
    assert dr1_ok(link), "delay code jumped"
    top = max(link.dly_trace[:60])
    peak = link.dly_trace.index(top)
    assert top >= 50
    assert link.dly_trace[peak:peak + top + 1] == list(range(top, -1, -1)), "no walk back to 0"
    assert await link.value("DLY_CODE") == 58
    assert await link.value("VREF_CODE") == 32


@cocotb.test()
async def full_bring_up(dut):
    """Calibration, the sweeps with the guard and the trim searches, alignment and mission on
    one behavioural slice with ck_o 16.7 ps late and sampler offsets of either sign; training
    takes less than 40 us."""
    replica = Replica(offset_v=0.009, hysteresis_v=0.009)
    rx = Receiver(offset=7, dly_window=(20, 70), vref_window=(24, 41), skew_ps=16.7,
                  offset_e_mv=12.0, offset_o_mv=-9.0)
    link = Link(dut, receiver=rx, replica=replica)
    await link.start()
    cocotb.start_soon(link.watch_state())
    await link.watch_codes()
    assert await link.run(CTRL_ALL, TRAIN_LIMIT + 12000) == SEQ_MISSION
    train = link.cycles_in(SEQ_DLY_TRAIN, SEQ_ALIGN)
    dut._log.info(f"calibration {link.cycles_in(SEQ_CAL, SEQ_DLY_TRAIN)} cycles, training "
                  f"{train} cycles ({train * PERIOD_PS / 1e6:.2f} us), alignment "
                  f"{link.cycles_in(SEQ_ALIGN, SEQ_MISSION)} cycles")
    assert train * PERIOD_PS / 1e6 < 40.0
    null, pu, pd = replica.expected_codes()[1]
    assert [await link.value(name) for name in ("VREF_NULL", "PU_CODE", "PD_CODE")] == [
        null, pu, pd]

    # at the coarse centre ck_e passes at vref codes 22 to 38 (its offset is 2.19 codes) and
    # ck_o at 26 to 42, so the levels are 29 and 35; both pass at 26 to 38 at the trained codes
    assert await link.value("DLY_COARSE") == (70 << 8) | 20
    assert await link.value("GUARD") == (32 << 8) | 3
    assert await link.value("DLY_WINDOW") == (70 << 8) | 20
    assert await link.value("DLY_CODE") == 45
    assert await link.value("VREF_WINDOW") == (38 << 8) | 26
    assert await link.value("VREF_CODE") == 32
    await check_cko_trim(link)
    assert not link.codes_stepped(), f"codes that jumped: {link.codes_stepped()}"
    assert await link.value("SHIFT") == (16 - (7 + 45 // rx.codes_per_bit)) % 16
    await locked_without_errors(link)


# ---------------------------------------------------------------------------------------------
# Guarded window
# ---------------------------------------------------------------------------------------------
def asymmetric_eye(**extra):
    """An eye 30 to 90 codes wide at its middle level that closes five times faster with level
    on its early side than on its late side."""
    return Receiver(offset=4, dly_window=(30, 90), vref_window=(19, 46), edge_slopes=(1.0, 0.2),
                    **extra)


def inner_centre(rx):
    """The eye's centre across the middle half of its height."""
    quarter = (rx.vref_window[1] - rx.vref_window[0]) / 4
    middle = sum(rx.vref_window) / 2
    edges = [rx.delay_edges(middle + sign * quarter) for sign in (-1, 1)]
    return (max(first for first, _ in edges) + min(last for _, last in edges)) / 2


@cocotb.test()
async def guard_centres_an_asymmetric_eye(dut):
    """On an eye wide on its early side at one level and closing fast there with level, the
    guarded sweep moves the delay code from the coarse centre to the eye's inner centre."""
    rx = asymmetric_eye(skew_ps=7.0)
    link = Link(dut, receiver=rx)
    await link.start()
    await link.watch_codes()
    assert await link.run(CTRL_DLY | CTRL_VREF | CTRL_ALIGN, TRAIN_LIMIT) == SEQ_MISSION

    # coarse window at vref 32: edges 30.5 and 89.9; guard levels 26 and 38: 36.5 and 88.7
    coarse = await link.value("DLY_COARSE")
    coarse_centre = (coarse & 0x7F) + ((coarse >> 8) - (coarse & 0x7F)) // 2
    code = await link.value("DLY_CODE")
    inner = inner_centre(rx)
    dut._log.info(f"coarse window {coarse & 0x7F} to {coarse >> 8} (centre {coarse_centre}), "
                  f"delay code {code}, inner centre {inner:.2f}")
    assert coarse == (89 << 8) | 31
    assert await link.value("GUARD") == (32 << 8) | 6
    assert await link.value("DLY_WINDOW") == (88 << 8) | 37
    assert code == 62
    assert abs(code - inner) <= 1 < abs(coarse_centre - inner)
    await check_cko_trim(link, exact_edges=False)
    assert await link.value("VREF_CODE") == 32
    assert not link.codes_stepped(), f"codes that jumped: {link.codes_stepped()}"
    await locked_without_errors(link)


@cocotb.test()
async def guard_closes_the_window(dut):
    """An eye that loses height between the vref sweep and the guarded sweep: no code passes
    at both levels, training stops with GUARD_WINDOW and the delay code walks back to 0."""
    rx = Receiver(offset=2, dly_window=(30, 90), vref_window=(10, 50))
    link = Link(dut, receiver=rx)
    await link.start()
    await link.watch_codes()
    await link.write("CTRL", CTRL_DLY | CTRL_VREF | 1)
    while int(dut.u_eye_train.phase_q.value) != PH_GUARD_FIRST:
        await link.cycles(16)

    # levels 20 and 40 around 30
    assert await link.value("GUARD") == (30 << 8) | 10
    rx.vref_window = (21, 39)
    assert await link.run(0, TRAIN_LIMIT, start=False) == SEQ_ERROR
    assert await link.value("ERR_CODE") == ERR["GUARD_WINDOW"]
    assert int(dut.err_o.value) == ERR["GUARD_WINDOW"]
    assert await link.value("DLY_COARSE") == (90 << 8) | 30
    assert await link.value("DLY_WINDOW") == 0
    await link.cycles(600)
    assert int(dut.dly_code_o.value) == 0
    assert int(dut.vref_code_o.value) == 30
    assert int(dut.cko_trim_o.value) == TRIM_MID
    trace = link.code_trace["dly_code_o"]
    back = trace[len(trace) - 1 - trace[::-1].index(90):]
    assert back == list(range(90, -1, -1)), "no walk back from the coarse window's last code"
    assert not link.codes_stepped(), f"codes that jumped: {link.codes_stepped()}"


# ---------------------------------------------------------------------------------------------
# ck_o trim
# ---------------------------------------------------------------------------------------------
def cko_expected(rx):
    """The real-valued ck_o trim code that puts ck_o's sampling instant on ck_e's."""
    return TRIM_MID - rx.skew_ps / rx.cko_step_ps


async def check_cko_trim(link, exact_edges=True):
    """ck_o trim within one step of ck_e and, on a window with straight sides, its edges where
    the two searches turn."""
    rx = link.rx
    code = await link.value("CKO_TRIM")
    edges = await link.value("CKO_EDGES")
    ideal = cko_expected(rx)
    link.dut._log.info(f"skew {rx.skew_ps:+.2f} ps: trim {code} (ideal {ideal:.2f}), edges "
                       f"{edges & 0x3F} and {edges >> 8}, {rx.skew_left_ps(code):+.2f} ps left")
    assert int(link.dut.cko_trim_o.value) == code
    assert abs(rx.skew_left_ps(code)) < rx.cko_step_ps, f"trim {code}, ideal {ideal:.2f}"
    if exact_edges:
        assert (edges & 0x3F, edges >> 8) == (math.ceil(ideal), math.floor(ideal))


@cocotb.test()
async def ck_o_late_delay_on_ck_e_centre(dut):
    """ck_o 20 ps late: the delay sweeps, judged on ck_e's checker alone, land on ck_e's window
    centre, and the ck_o trim takes the skew out."""
    rx = Receiver(offset=5, dly_window=(37, 80), vref_window=(19, 46), skew_ps=20.0)
    link = Link(dut, receiver=rx)
    await link.start()
    await link.watch_codes()
    assert await link.run(CTRL_DLY | CTRL_VREF | CTRL_ALIGN, TRAIN_LIMIT) == SEQ_MISSION
    assert await link.value("DLY_COARSE") == (80 << 8) | 37
    assert await link.value("DLY_WINDOW") == (80 << 8) | 37
    assert abs(await link.value("DLY_CODE") - (37 + 80) / 2) <= 1
    await check_cko_trim(link)
    assert await link.value("VREF_WINDOW") == (46 << 8) | 19
    assert not link.codes_stepped(), f"codes that jumped: {link.codes_stepped()}"
    await locked_without_errors(link)


@cocotb.test()
async def cko_trim_known_skews(dut):
    """Known skews of either sign are found within one trim step; a new training walks the trim
    back to nominal one step at a time before its delay sweep."""
    rx = Receiver(offset=2, dly_window=(30, 90), vref_window=(10, 50))
    link = Link(dut, receiver=rx)
    await link.start()
    await link.watch_codes()
    for skew_ps in (13.7, -9.2, 4.5):
        rx.skew_ps = skew_ps
        assert await link.run(CTRL_DLY, TRAIN_LIMIT) == SEQ_MISSION, f"skew {skew_ps}"
        assert await link.value("ERR_CODE") == ERR["NONE"]
        assert await link.value("DLY_CODE") == 60
        await check_cko_trim(link)
    assert not link.codes_stepped(), f"codes that jumped: {link.codes_stepped()}"


@cocotb.test()
async def cko_trim_past_its_range(dut):
    """A skew past the trim's range of either sign stops training with CKO_RANGE at the end
    code; the trim goes back to nominal and the delay code to ck_e's centre."""
    rx = Receiver(offset=2, dly_window=(30, 90), vref_window=(10, 50))
    link = Link(dut, receiver=rx)
    await link.start()
    await link.watch_codes()
    for skew_ps, end in ((60.0, 0), (-60.0, 63)):
        rx.skew_ps = skew_ps
        assert await link.run(CTRL_DLY | CTRL_VREF, TRAIN_LIMIT) == SEQ_ERROR
        assert await link.value("ERR_CODE") == ERR["CKO_RANGE"]
        assert int(dut.err_o.value) == ERR["CKO_RANGE"]
        assert await link.value("CKO_EDGES") & 0x3F == end
        assert await link.value("CKO_TRIM") == TRIM_MID
        assert await link.value("DLY_CODE") == 60
        assert await link.value("DLY_WINDOW") == (90 << 8) | 30
    assert not link.codes_stepped(), f"codes that jumped: {link.codes_stepped()}"


@cocotb.test()
async def opposite_offsets_on_a_narrow_eye(dut):
    """Offsets of +20 and -20 mV on an eye 18 vref codes high: the guard levels come from the
    codes where both samplers pass, so both lie inside ck_o's eye and its trim is found."""
    rx = Receiver(offset=5, dly_window=(37, 80), vref_window=(23, 41), skew_ps=8.0,
                  offset_e_mv=20.0, offset_o_mv=-20.0)
    link = Link(dut, receiver=rx)
    await link.start()
    cocotb.start_soon(link.watch_state())
    await link.watch_codes()
    assert await link.run(CTRL_DLY | CTRL_VREF | CTRL_ALIGN, TRAIN_LIMIT) == SEQ_MISSION
    train = link.cycles_in(SEQ_DLY_TRAIN, SEQ_ALIGN)
    dut._log.info(f"training {train} cycles ({train * PERIOD_PS / 1e6:.2f} us)")
    assert train * PERIOD_PS / 1e6 < 40.0
    assert await link.value("ERR_CODE") == ERR["NONE"]

    # ck_e passes at vref codes 20 to 37 (3.66 codes each way), ck_o at 27 to 44; both at 27
    # to 37 give the levels 30 and 34, where ck_e's own window would give 24 and 32
    assert await link.value("GUARD") == (32 << 8) | 2
    for level in (30, 34):
        assert all(rx.open_at(58, level, round(cko_expected(rx)))), f"level {level}"
    assert await link.value("DLY_COARSE") == (80 << 8) | 37
    assert await link.value("DLY_WINDOW") == (80 << 8) | 37
    assert await link.value("DLY_CODE") == 58
    await check_cko_trim(link)
    assert await link.value("VREF_WINDOW") == (37 << 8) | 27
    assert await link.value("VREF_CODE") == 32
    assert not link.codes_stepped(), f"codes that jumped: {link.codes_stepped()}"
    await locked_without_errors(link)


# ---------------------------------------------------------------------------------------------
# Restarts
# ---------------------------------------------------------------------------------------------
async def restart_in_phase(dut, rx, phase, code, away_from):
    """Start a training, start it again once eye_train is in phase with the named code at least
    3 codes from away_from, and check that the code walks back one step at a time and every
    other code is home before the new sweep; the new training runs to mission."""
    link = Link(dut, receiver=rx)
    await link.start()
    await link.watch_codes()
    await link.write("CTRL", CTRL_DLY | CTRL_VREF | CTRL_ALIGN | 1)
    for _ in range(TRAIN_LIMIT // 16):
        await link.cycles(16)
        if (int(dut.u_eye_train.phase_q.value) == phase
                and int(dut.u_eye_train.state_q.value) == EYE_MEASURE
                and abs(int(getattr(dut, code).value) - away_from) >= 3):
            break
    else:
        raise AssertionError(f"{code} never left {away_from} in phase {phase}")
    away = int(getattr(dut, code).value)
    await link.write("CTRL", CTRL_DLY | CTRL_VREF | CTRL_ALIGN | 1)
    for _ in range(4000):
        await link.cycles(1)
        if int(dut.u_eye_train.phase_q.value) == PH_DLY and int(dut.dly_code_o.value) == 0:
            break
    assert (int(dut.cko_trim_o.value), int(dut.dly_code_o.value)) == (TRIM_MID, 0), \
        "trim or delay code not home when the new sweep starts"
    home = TRIM_MID if code == "cko_trim_o" else 0
    trace = link.code_trace[code]
    back = trace[len(trace) - 1 - trace[::-1].index(away):]
    walk = list(range(away, home, 1 if away < home else -1)) + [home]
    assert back == walk, f"{code} walked back as {back}"

    assert await link.run(0, TRAIN_LIMIT, start=False) == SEQ_MISSION
    assert not link.codes_stepped(), f"codes that jumped: {link.codes_stepped()}"
    return link


@cocotb.test()
async def restart_during_guarded_sweep(dut):
    """A new start while the guarded sweep steps in from the coarse window's last code walks
    the delay code back cleanly, and the new training finds the same guarded window."""
    link = await restart_in_phase(dut, asymmetric_eye(), PH_GUARD_LAST, "dly_code_o", 0)
    assert await link.value("DLY_WINDOW") == (88 << 8) | 37
    assert await link.value("DLY_CODE") == 62


@cocotb.test()
async def restart_during_cko_first_edge(dut):
    """A new start during the ck_o trim search at the guarded window's first edge walks the
    trim and the delay code back cleanly, and the new training finds the same codes."""
    rx = Receiver(offset=9, dly_window=(37, 80), vref_window=(19, 46), skew_ps=-14.0)
    link = await restart_in_phase(dut, rx, PH_CKO_FIRST, "cko_trim_o", TRIM_MID)
    assert await link.value("DLY_CODE") == 58
    await check_cko_trim(link)


@cocotb.test()
async def restart_during_cko_last_edge(dut):
    """The same during the search at the guarded window's last edge."""
    rx = Receiver(offset=9, dly_window=(37, 80), vref_window=(19, 46), skew_ps=11.0)
    link = await restart_in_phase(dut, rx, PH_CKO_LAST, "cko_trim_o", TRIM_MID)
    assert await link.value("DLY_CODE") == 58
    await check_cko_trim(link)


# ---------------------------------------------------------------------------------------------
# Word alignment
# ---------------------------------------------------------------------------------------------
@cocotb.test()
async def word_alignment_every_offset(dut):
    """From each of the 16 bit offsets seq finds the shift that puts the marker at bit 0, and
    the aligned words are then the words sent."""
    link = None
    for offset in range(16):
        rx = Receiver(offset=offset, codes_per_bit=0)
        if link is None:
            link = Link(dut, receiver=rx)
            await link.start()
        else:
            rx.bits = link.rx.bits
            link.rx = rx
        assert await link.run(CTRL_ALIGN, ALIGN_LIMIT) == SEQ_MISSION, f"offset {offset}"
        assert await link.value("SHIFT") == (16 - offset) % 16, f"offset {offset}"

        sent, aligned = [], []
        for _ in range(24):
            await link.cycles(1)
            sent.append(int(dut.tx_word_o.value))
            aligned.append(int(dut.u_rx_monitor.aligned.value))
        assert aligned[-8:] != [MARKER] * 8
        run = aligned[-8:]
        assert any(sent[i:i + 8] == run for i in range(len(sent) - 8)), \
            f"offset {offset}: aligned words are not the words sent"


@cocotb.test()
async def word_alignment_no_marker(dut):
    """A line that never carries the marker: alignment ends with its own error."""
    rx = Receiver(codes_per_bit=0)
    rx.stuck = 0x5A5A
    link = Link(dut, receiver=rx)
    await link.start()
    assert await link.run(CTRL_ALIGN, ALIGN_LIMIT) == SEQ_ERROR
    assert await link.value("ERR_CODE") == ERR["ALIGN_MARKER"]
    assert await link.value("SHIFT") == 15


# ---------------------------------------------------------------------------------------------
# Time-outs of seq
# ---------------------------------------------------------------------------------------------
@cocotb.test()
async def timeout_rck(dut):
    """No receive clock after the divider's reset."""
    link = Link(dut)
    await link.start(rck=False)
    cocotb.start_soon(link.watch_state())
    assert await link.run(0, 2000) == SEQ_ERROR
    assert await link.value("ERR_CODE") == ERR["RCK_TIMEOUT"]
    assert await link.value("STATUS") == STATUS_ERROR | SEQ_ERROR
    check_timeout(link, "RCK_TIMEOUT")


@cocotb.test()
async def timeout_calibration(dut):
    """A calibration that never reports done (held by force)."""
    link = Link(dut)
    await link.start()
    cocotb.start_soon(link.watch_state())
    dut.u_zq_cal.done_q.value = Force(0)
    assert await link.run(CTRL_CAL, 12000) == SEQ_ERROR
    dut.u_zq_cal.done_q.value = Release()
    assert await link.value("ERR_CODE") == ERR["CAL_TIMEOUT"]
    check_timeout(link, "CAL_TIMEOUT")
    await link.cycles(4)
    assert int(dut.cal_en_o.value) == 0


async def timeout_by_stopped_rck(dut, ctrl, wait_cycles, error, receiver=None):
    link = Link(dut, receiver=receiver)
    await link.start()
    cocotb.start_soon(link.watch_dly())
    cocotb.start_soon(link.watch_state())
    cocotb.start_soon(link.watch_done())
    await link.write("CTRL", ctrl | 1)
    await link.cycles(wait_cycles)
    link.stop_rck()
    for _ in range((TIMEOUT[error][1] + 4000) // 64):
        await link.cycles(64)
        if int(dut.u_seq.state_q.value) == SEQ_ERROR:
            break
    assert int(dut.u_seq.state_q.value) == SEQ_ERROR
    assert await link.value("ERR_CODE") == ERR[error]
    check_timeout(link, error)
    await link.cycles(700)
    assert dr1_ok(link), "delay code jumped"
    return link


@cocotb.test()
async def timeout_delay_training(dut):
    """rck stops in the delay sweep: seq times out and the code walks back to 0."""
    link = await timeout_by_stopped_rck(dut, CTRL_DLY, 2500, "DLY_TIMEOUT")
    assert max(link.dly_trace) >= 10
    assert int(dut.dly_code_o.value) == 0


@cocotb.test()
async def timeout_vref_training(dut):
    """rck stops in the vref sweep."""
    await timeout_by_stopped_rck(dut, CTRL_VREF, 1500, "VREF_TIMEOUT")


@cocotb.test()
async def timeout_alignment(dut):
    """rck stops during alignment (an offset of 1 needs shift 15, the last one tried)."""
    link = await timeout_by_stopped_rck(dut, CTRL_ALIGN, 600, "ALIGN_TIMEOUT",
                                        Receiver(offset=1, codes_per_bit=0))
    assert 1 <= await link.value("SHIFT") < 15


@cocotb.test()
async def timeout_mission(dut):
    """rck stops in mission mode: the counts stop and seq reports it."""
    await timeout_by_stopped_rck(dut, 0, 600, "MISSION_TIMEOUT")


@cocotb.test()
async def timeout_abort(dut):
    """A training that never finishes its walk back (held busy by force)."""
    link = Link(dut)
    await link.start()
    assert await link.run(0, 2000) == SEQ_MISSION
    cocotb.start_soon(link.watch_state())
    dut.u_eye_train.state_q.value = Force(1)
    await link.write("CTRL", 1)
    await link.cycles(1200)
    dut.u_eye_train.state_q.value = Release()
    assert int(dut.u_seq.state_q.value) == SEQ_ERROR
    assert await link.value("ERR_CODE") == ERR["ABORT_TIMEOUT"]
    check_timeout(link, "ABORT_TIMEOUT")
