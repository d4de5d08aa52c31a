# ---------------------------------------------------------------------------------------------
# core_tests.py    Self-checking cocotb tests of ambl_core
# ---------------------------------------------------------------------------------------------
import math

import cocotb
from cocotb.handle import Force, Release
from cocotb.triggers import RisingEdge, Timer

from link import (CTRL_ALIGN, CTRL_ALL, CTRL_CAL, CTRL_CLEAR, CTRL_DLY, CTRL_VREF, ERR,
                  MARKER, PERIOD_PS, PH_CKO_FIRST, PH_CKO_LAST, PH_DLY, PH_OFS_FIRST,
                  PH_OFS_LAST, PH_VREF, PRBS_SEED_WORDS, REG_NO_ADDR, REG_OK, REG_READ_ONLY,
                  SEQ_ALIGN, SEQ_CAL, SEQ_DLY_TRAIN, SEQ_ERROR, SEQ_MISSION, STATUS_ERROR,
                  STATUS_LOCK, TIMEOUT, TRIM_MID, VREF_STEP_MV, Link, Receiver, Replica)

OUTPUTS = [
    "reg_rdata_o", "reg_error_o", "tx_word_o", "cal_en_o", "sel_mid_o", "sel_pd_o",
    "pu_code_o", "pd_code_o", "vref_code_o", "dly_code_o", "cko_trim_o", "ofs_e_o", "ofs_o_o",
    "bst_o", "bdly_o", "div_rst_no", "mission_o", "lock_o", "err_o",
]

# bounds of the stages in clk800 cycles, with room over the design's own time-outs
TRAIN_LIMIT = 40000
ALIGN_LIMIT = 4000


def unknown_outputs(dut):
    return [f"{name}={getattr(dut, name).value}" for name in OUTPUTS
            if not getattr(dut, name).value.is_resolvable]


async def measurements(link, n):
    for _ in range(n):
        await RisingEdge(link.dut.u_meas_req.done_o)
    await link.cycles(2)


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
    assert [int(getattr(dut, name).value) for name in ("cko_trim_o", "ofs_e_o", "ofs_o_o")] == [
        TRIM_MID] * 3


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

    for name in ("CKO_TRIM", "OFS_E_TRIM", "OFS_O_TRIM"):
        assert await link.value(name) == TRIM_MID
        assert await link.write(name, 0x0011) == REG_READ_ONLY
        assert await link.value(name) == TRIM_MID
    for name in ("CKO_EDGES", "OFS_E_EDGES", "OFS_O_EDGES"):
        assert await link.value(name) == 0
        assert await link.write(name, 0x0101) == REG_READ_ONLY

    assert await link.write(0x40, 0x1234) == REG_NO_ADDR
    assert await link.write(0x14, 0x1234) == REG_NO_ADDR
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
    assert await link.value("DLY_WINDOW") == (80 << 8) | 37
    assert await link.value("VREF_WINDOW") == (46 << 8) | 19
    assert await link.value("DLY_CODE") == 58
    assert await link.value("VREF_CODE") == 32
    assert int(dut.dly_code_o.value) == 58 and int(dut.vref_code_o.value) == 32
    assert dr1_ok(link), "delay code jumped"
    assert max(link.dly_trace) == 127
    await measurements(link, 3)
    assert await link.value("STATUS") & STATUS_LOCK
    assert await link.value("ERR_WORDS") == 0


@cocotb.test()
async def training_window_at_the_top(dut):
    """A window that ends at the last codes is taken whole, and its centre rounds down."""
    rx = Receiver(offset=0, dly_window=(100, 127), vref_window=(0, 63), codes_per_bit=0)
    link = Link(dut, receiver=rx)
    await link.start()
    assert await link.run(CTRL_DLY, TRAIN_LIMIT) == SEQ_MISSION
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

    # the ck_o trim searches walk to the window's first edge and its last, then to the centre
    trace = link.dly_trace
    walks = list(range(128)) + list(range(126, -1, -1)) + list(range(1, 128))
    assert trace[:len(walks)] == walks
    assert trace[len(walks):len(walks) + 64] == list(range(126, 62, -1))

    # a new start walks it back to 0 before the next sweep
    assert await link.run(CTRL_DLY, TRAIN_LIMIT) == SEQ_MISSION
    assert dr1_ok(link), "delay code jumped"
    assert 0 in link.dly_trace[len(walks) + 64:], "the second sweep did not start from 0"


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
    """Calibration, both sweeps with the trim searches, alignment and mission on one
    behavioural slice with ck_o 16.7 ps late and sampler offsets of either sign; training takes
    less than 40 us."""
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
    assert await link.value("DLY_CODE") == 45
    assert await link.value("VREF_WINDOW") == (38 << 8) | 26
    await check_cko_trim(link)
    await check_offset_trims(link)
    assert not link.codes_stepped(), f"codes that jumped: {link.codes_stepped()}"
    assert await link.value("SHIFT") == (16 - (7 + 45 // rx.codes_per_bit)) % 16
    await measurements(link, 3)
    assert await link.value("STATUS") & STATUS_LOCK
    assert await link.value("ERR_WORDS") == 0


# ---------------------------------------------------------------------------------------------
# Receiver trims
# ---------------------------------------------------------------------------------------------
def cko_expected(rx):
    """The real-valued ck_o trim code that puts ck_o's sampling instant on ck_e's."""
    return TRIM_MID - rx.skew_ps / rx.cko_step_ps


async def check_cko_trim(link):
    """ck_o trim within one step of ck_e, and its edges where the two searches turn."""
    rx = link.rx
    code = await link.value("CKO_TRIM")
    edges = await link.value("CKO_EDGES")
    ideal = cko_expected(rx)
    link.dut._log.info(f"skew {rx.skew_ps:+.2f} ps: trim {code} (ideal {ideal:.2f}), edges "
                       f"{edges & 0x3F} and {edges >> 8}, {rx.skew_left_ps(code):+.2f} ps left")
    assert int(link.dut.cko_trim_o.value) == code
    assert abs(rx.skew_left_ps(code)) < rx.cko_step_ps, f"trim {code}, ideal {ideal:.2f}"
    assert (edges & 0x3F, edges >> 8) == (math.ceil(ideal), math.floor(ideal))


async def check_offset_trims(link):
    """Each sampler's trip within one trim step of the eye's middle at the middle of the vref
    window (the vref code itself is one shared step of vdd/128)."""
    rx = link.rx
    window = await link.value("VREF_WINDOW")
    first, last = window & 0x7F, window >> 8
    shared_mv = ((first + last) / 2 - sum(rx.vref_window) / 2) * VREF_STEP_MV
    for sampler, name in (("e", "OFS_E_TRIM"), ("o", "OFS_O_TRIM")):
        code = await link.value(name)
        left_mv = shared_mv + rx.offset_left_mv(sampler, code)
        link.dut._log.info(f"ck_{sampler}: offset {rx.offset_mv[sampler]:+.2f} mV, trim {code}, "
                           f"{left_mv:+.2f} mV left at vref window {first} to {last}")
        assert abs(left_mv) < rx.ofs_step_mv, f"ck_{sampler}: {left_mv:+.2f} mV left"
    assert int(link.dut.ofs_e_o.value) == await link.value("OFS_E_TRIM")
    assert int(link.dut.ofs_o_o.value) == await link.value("OFS_O_TRIM")


@cocotb.test()
async def ck_o_late_delay_on_ck_e_centre(dut):
    """ck_o 20 ps late: the delay sweep, judged on ck_e's checker alone, lands on ck_e's window
    centre, and the ck_o trim takes the skew out."""
    rx = Receiver(offset=5, dly_window=(37, 80), vref_window=(19, 46), skew_ps=20.0)
    link = Link(dut, receiver=rx)
    await link.start()
    await link.watch_codes()
    assert await link.run(CTRL_DLY | CTRL_VREF | CTRL_ALIGN, TRAIN_LIMIT) == SEQ_MISSION
    assert await link.value("DLY_WINDOW") == (80 << 8) | 37
    assert abs(await link.value("DLY_CODE") - (37 + 80) / 2) <= 1
    await check_cko_trim(link)
    assert await link.value("VREF_WINDOW") == (46 << 8) | 19
    assert not link.codes_stepped(), f"codes that jumped: {link.codes_stepped()}"
    await measurements(link, 3)
    assert await link.value("STATUS") & STATUS_LOCK
    assert await link.value("ERR_WORDS") == 0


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
async def offset_trims_both_signs(dut):
    """Sampler offsets of either sign, on both samplers at once, trimmed within one step."""
    rx = Receiver(offset=2, dly_window=(0, 127), vref_window=(19, 46))
    link = Link(dut, receiver=rx)
    await link.start()
    await link.watch_codes()
    for offset_e_mv, offset_o_mv in ((9.3, -7.1), (-12.6, 5.0), (-3.1, -15.8)):
        rx.offset_mv = {"e": offset_e_mv, "o": offset_o_mv}
        assert await link.run(CTRL_VREF | CTRL_ALIGN, TRAIN_LIMIT) == SEQ_MISSION
        assert await link.value("ERR_CODE") == ERR["NONE"]
        await check_offset_trims(link)
        await measurements(link, 3)
        assert await link.value("STATUS") & STATUS_LOCK
        assert await link.value("ERR_WORDS") == 0
    assert not link.codes_stepped(), f"codes that jumped: {link.codes_stepped()}"


@cocotb.test()
async def offset_trim_past_its_range(dut):
    """An offset past the trim's range stops training with OFS_RANGE; both offset trims go back
    to nominal and vref to its window's centre."""
    rx = Receiver(offset=2, dly_window=(0, 127), vref_window=(19, 46), offset_e_mv=90.0)
    link = Link(dut, receiver=rx)
    await link.start()
    await link.watch_codes()
    assert await link.run(CTRL_VREF | CTRL_ALIGN, TRAIN_LIMIT) == SEQ_ERROR
    assert await link.value("ERR_CODE") == ERR["OFS_RANGE"]
    assert await link.value("OFS_E_EDGES") & 0x3F == 0
    assert [await link.value(name) for name in ("OFS_E_TRIM", "OFS_O_TRIM")] == [TRIM_MID] * 2
    window = await link.value("VREF_WINDOW")
    assert await link.value("VREF_CODE") == (window & 0x7F) + ((window >> 8) - (window & 0x7F)) // 2
    assert not link.codes_stepped(), f"codes that jumped: {link.codes_stepped()}"


async def restart_in_phase(dut, rx, phases, code):
    """Start a training, restart it once eye_train is in one of phases with the named trim off
    nominal, and check that every code walks back one step at a time before the new sweep."""
    link = Link(dut, receiver=rx)
    await link.start()
    await link.watch_codes()
    await link.write("CTRL", CTRL_DLY | CTRL_VREF | CTRL_ALIGN | 1)
    for _ in range(TRAIN_LIMIT // 16):
        await link.cycles(16)
        if (int(dut.u_eye_train.phase_q.value) in phases
                and abs(int(getattr(dut, code).value) - TRIM_MID) >= 3):
            break
    else:
        raise AssertionError(f"{code} never left nominal in phases {phases}")
    away = int(getattr(dut, code).value)
    await link.write("CTRL", CTRL_DLY | CTRL_VREF | CTRL_ALIGN | 1)
    for _ in range(4000):
        await link.cycles(1)
        if int(dut.u_eye_train.phase_q.value) == PH_DLY and int(dut.dly_code_o.value) == 0:
            break
    codes = [int(getattr(dut, name).value) for name in ("cko_trim_o", "ofs_e_o", "ofs_o_o")]
    assert codes == [TRIM_MID] * 3, f"trims {codes} when the new sweep starts"
    trace = link.code_trace[code]
    back = trace[len(trace) - 1 - trace[::-1].index(away):]
    walk = list(range(away, TRIM_MID, 1 if away < TRIM_MID else -1)) + [TRIM_MID]
    assert back == walk, f"{code} walked back as {back}"

    assert await link.run(0, TRAIN_LIMIT, start=False) == SEQ_MISSION
    assert not link.codes_stepped(), f"codes that jumped: {link.codes_stepped()}"
    return link


@cocotb.test()
async def restart_during_cko_search(dut):
    """A new start during a ck_o trim search walks the trim and the delay code back cleanly, and
    the new training finds the same codes."""
    rx = Receiver(offset=9, dly_window=(37, 80), vref_window=(19, 46), skew_ps=-14.0)
    link = await restart_in_phase(dut, rx, (PH_CKO_FIRST, PH_CKO_LAST), "cko_trim_o")
    assert await link.value("DLY_CODE") == 58
    await check_cko_trim(link)


@cocotb.test()
async def restart_during_offset_search(dut):
    """A new start during the offset trim searches walks both trims back cleanly, and the new
    training finds the same codes."""
    rx = Receiver(offset=9, dly_window=(37, 80), vref_window=(19, 46), offset_e_mv=-11.0,
                  offset_o_mv=8.0)
    link = await restart_in_phase(dut, rx, (PH_OFS_FIRST, PH_OFS_LAST), "ofs_e_o")
    assert await link.value("DLY_CODE") == 58
    await check_offset_trims(link)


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
    for _ in range(40000 // 64):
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
