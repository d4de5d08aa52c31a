# ---------------------------------------------------------------------------------------------
# test_wireload.py    make wireload's parsing and table
# ---------------------------------------------------------------------------------------------
import importlib.util
import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("wireload", ROOT / "benches" / "wireload.py")
wireload = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wireload)

LOGS = {
    ("lane", "1.0"): "* run folder x\nerrors = 0\nbits_compared = 272\neye_height_mv = 291.3\n"
                     "eye_width_ui = 0.645\nenergy_pj_bit = 0.188\ncpu_s_bit = 4.5\n",
    ("lane", "2.0"): "errors = 0\nbits_compared = 272\neye_height_mv = 280.0\neye_width_ui = 0.62\n"
                     "energy_pj_bit = 0.195\ncpu_s_bit = 4.6\n",
    ("model", "1.0"): "margin_ui = 0.2525\ntrain_us = 36.09\nfirst_train_error = NONE\n",
    ("model", "2.0"): "strobe_range_ps = 226.064\nlane: no crossing within half a period\n",
}
SIM = """\
model ss wlf=2.0: the command of bench model exited with 1: lane: no crossing; see /x/command.log
lane ss wlf=1.0: errors=0, bits_compared=272 and 4 more
"""


def saved_runs(tmp_path):
    for (bench, wlf), text in LOGS.items():
        folder = tmp_path / "spec" / bench / f"ss_wlf_{wlf}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    return wireload.read_runs(tmp_path, "ss")


def test_figures_come_from_each_run_log_by_bench_and_load(tmp_path):
    got = saved_runs(tmp_path)
    assert got[("lane", 2.0)]["eye_height_mv"] == [280.0]
    assert got[("model", 1.0)]["margin_ui"] == [0.2525]
    assert "first_train_error" not in got[("model", 1.0)]
    assert got[("zq", 1.0)] == {}


def test_a_stopped_run_is_named_with_its_reason():
    assert wireload.failures(SIM) == {("model", 2.0): "the command of bench model exited with 1: "
                                                      "lane: no crossing"}


def test_pad_capacitance_takes_both_loads_from_one_run():
    printed = wireload.parse_printed("cpad_high_ff = 135.0\ncpad_low_ff = 113.3\n"
                                     "cpad_high_ff_wlf2 = 155.7\ncpad_low_ff_wlf2 = 134.0\n")
    got = wireload.drv_figures(printed)
    assert got[("drv", 1.0)] == {"cpad_high_ff": [135.0], "cpad_low_ff": [113.3]}
    assert got[("drv", 2.0)] == {"cpad_high_ff": [155.7], "cpad_low_ff": [134.0]}


def test_a_figure_not_printed_is_none_and_counted(tmp_path):
    figures = saved_runs(tmp_path)
    runs = {b: "run" for b in wireload.BENCHES + ("drv",)}
    lines, missing = wireload.table(figures, "ss", runs)
    row = next(line for line in lines if line.startswith("| timing margin"))
    assert "| 0.2525 | none | none |" in row
    height = next(line for line in lines if line.startswith("| eye height"))
    assert "| 291.3 | 280 | -11.3 |" in height
    # every figure of the table but the lane's six and the model's two at wlf = 1
    assert missing == 2 * len(wireload.FIGURES) - 6 * 2 - 2
    assert any("pending row rxchain" in line for line in lines)


def test_a_figure_printed_for_each_seed_takes_its_worse_value():
    figures = {("dly", 1.0): wireload.parse_printed("range_ps = 293.4\nstep_max_ps = 2.6\n"
                                                    "range_ps = 288.1\nstep_max_ps = 2.7\n")}
    lines, _ = wireload.table(figures, "ss", {b: "run" for b in wireload.BENCHES + ("drv",)})
    assert any(line.startswith("| strobe delay range, every seed | 288.1 |") for line in lines)
    assert any(line.startswith("| strobe largest step, every seed | 2.7 |") for line in lines)


# ---------------------------------------------------------------------------------------------
# every wire load and planned route scales with wlf
# ---------------------------------------------------------------------------------------------

NETLISTS = sorted((ROOT / "spice" / "cells").glob("*.sp")) + sorted((ROOT / "spice" / "parents").glob("*.sp"))
WIRE_PREFIXES = ("Cw_", "Cr_", "Cs", "Cb")


def wire_lines(path):
    text = path.read_text()
    cw_scales = ".param cw={0.15f*cfac*wlf}" in text
    for line in text.splitlines():
        if line.startswith(WIRE_PREFIXES):
            value = line.split()[3]
            yield line, "wlf" in value or (value == "{cw}" and cw_scales)


def test_every_wire_load_and_route_scales_with_wlf():
    bad = [f"{path.name}: {line}" for path in NETLISTS for line, ok in wire_lines(path) if not ok]
    assert not bad, bad
    assert sum(1 for path in NETLISTS for _ in wire_lines(path)) > 150


def test_a_route_without_wlf_is_found(tmp_path):
    path = tmp_path / "slice.sp"
    path.write_text(".subckt x a vss\nCr_strb a vss {0.2f*20*cfac}\n.ends x\n")
    assert [ok for _, ok in wire_lines(path)] == [False]
