# ---------------------------------------------------------------------------------------------
# test_wireload.py    make wireload's parsing and table
# ---------------------------------------------------------------------------------------------
import importlib.util
import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("wireload", ROOT / "benches" / "wireload.py")
wireload = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wireload)

SIM = """\
lane ss wlf=1.0: errors=0, bits_compared=272, eye_height_mv=291.3, eye_width_ui=0.645, energy_pj_bit=0.188, cpu_s_bit=4.5
lane ss wlf=2.0: errors=0, bits_compared=272, eye_height_mv=280.0, eye_width_ui=0.62, energy_pj_bit=0.195, cpu_s_bit=4.6
model ss wlf=1.0: margin_ui=0.2525, train_us=36.09
channel ss wlf=1.0: loss_db=2.9
row timing_margin, met: 0.2525 UI (at least 0.25) at ss wlf=1.0
"""


def test_summary_lines_are_read_by_bench_and_load():
    got = wireload.parse_sim(SIM)
    assert got[("lane", 2.0)]["eye_height_mv"] == 280.0
    assert got[("model", 1.0)]["margin_ui"] == 0.2525
    assert ("channel", 1.0) not in got
    assert ("model", 2.0) not in got


def test_pad_capacitance_takes_both_loads_from_one_run():
    printed = wireload.parse_printed("cpad_high_ff = 135.0\ncpad_low_ff = 113.3\n"
                                     "cpad_high_ff_wlf2 = 155.7\ncpad_low_ff_wlf2 = 134.0\n")
    got = wireload.drv_figures(printed)
    assert got[("drv", 1.0)] == {"cpad_high_ff": 135.0, "cpad_low_ff": 113.3}
    assert got[("drv", 2.0)] == {"cpad_high_ff": 155.7, "cpad_low_ff": 134.0}


def test_a_figure_not_printed_is_none_and_counted():
    figures = wireload.parse_sim(SIM)
    runs = {b: "run" for b in wireload.BENCHES + ("drv",)}
    lines, missing = wireload.table(figures, "ss", runs)
    row = next(line for line in lines if line.startswith("| timing margin"))
    assert "| 0.2525 | none | none |" in row
    height = next(line for line in lines if line.startswith("| eye height"))
    assert "| 291.3 | 280 | -11.3 |" in height
    # every figure of the table but the lane's six and the model's two at wlf = 1
    assert missing == 2 * len(wireload.FIGURES) - 6 * 2 - 2
    assert any("pending row rxchain" in line for line in lines)
