"""Reader of the routed controller's reports"""
import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "flow"))
import figures  # noqa: E402

STAGE = ("sky130hd", "inulo_ctrl", "base")

DRC_TWO = """violation type: Metal Spacing
\tsrcs: net:bit_index\\[0\\] net:phase\\[6\\]
\tbbox = (25.9200, 23.0300) - (26.0600, 23.1600) on Layer met1
violation type: Short
\tsrcs: net:_074_ net:phase\\[6\\]
\tbbox = (26.2900, 22.8900) - (26.6100, 23.0300) on Layer met1
"""


def timing_log(corner, setup, hold, cells=127, area=1371.32, power="2.155946e-06", check="", volts=1.95,
               leakage="8.525100e-07"):
    return f"""[INFO ODB-0227] LEF file: sky130_fd_sc_hd_merged.lef
check_setup begin
{check}check_setup end
figure corner {corner}
figure supply_v {volts}
figure setup_slack_ns {setup}
figure hold_slack_ns {hold}
Startpoint: clamp (rising edge-triggered flip-flop clocked by clk)
figure cells {cells}
figure area_um2 {area}
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           8.068716e-07 1.523393e-09 4.798669e-07 1.288262e-06  59.8%
Combinational        1.429848e-08 1.771487e-08 3.403788e-07 3.723922e-07  17.3%
------------------------------------------------------------------------
Total                1.041472e-06 2.619640e-07 {leakage} {power} 100.0%
                            48.3%        12.2%        39.5%
"""


def make_work(root, slow=(99.844, 0.300), fast=(99.924, 0.095), drc="", violations=0, logs=None):
    """A flow work folder with the route reports and three timing logs."""
    for part in ("logs", "reports"):
        os.makedirs(os.path.join(root, part, *STAGE))
    os.makedirs(os.path.join(root, "timing"))
    with open(os.path.join(root, "logs", *STAGE, "5_2_route.json"), "w") as handle:
        json.dump({"detailedroute__route__drc_errors__iter:0": 28, figures.ROUTE_METRIC: violations}, handle)
    with open(os.path.join(root, "reports", *STAGE, "5_route_drc.rpt"), "w") as handle:
        handle.write(drc)
    texts = {
        "slow": timing_log("slow", *slow),
        "fast": timing_log("fast", *fast),
        "typical": timing_log("typical", 799.9, 0.25, power="1.683000e-06", volts=1.80, leakage="3.6e-09"),
        "fast_hot": timing_log("fast_hot", 99.9, 0.09, leakage="3.9e-07"),
    }
    texts.update(logs or {})
    for corner, text in texts.items():
        with open(os.path.join(root, "timing", f"{corner}.log"), "w") as handle:
            handle.write(text)
    return str(root)


def test_known_figures(tmp_path):
    print("reading a clean route with known slacks")
    result, sessions = figures.collect(make_work(tmp_path))
    assert result["route_violations"] == 0
    assert result["setup_slack_ns"] == pytest.approx(99.844)
    assert result["hold_slack_ns"] == pytest.approx(0.095)
    assert result["cells"] == 127
    assert result["area_um2"] == pytest.approx(1371.32)
    assert result["power_uw"] == pytest.approx(1.683)
    assert sessions["slow"]["power_w"] == pytest.approx(2.155946e-06)


def test_leakage_over_supply(tmp_path):
    print("leakage current from the leakage column and each Liberty's supply")
    result, _ = figures.collect(make_work(tmp_path))
    assert result["leakage_typical_ua"] == pytest.approx(3.6e-09 / 1.80 * 1e6)
    assert result["leakage_fast_ua"] == pytest.approx(8.5251e-07 / 1.95 * 1e6)
    assert result["leakage_fast_hot_ua"] == pytest.approx(3.9e-07 / 1.95 * 1e6)
    assert result["leakage_fast_ua"] != pytest.approx(result["leakage_fast_hot_ua"])


@pytest.mark.parametrize("slow, fast, setup, hold", [
    ((5.0, 0.4), (7.0, 0.2), 5.0, 0.2),
    ((7.0, 0.2), (5.0, 0.4), 5.0, 0.2),
    ((-1.5, 0.3), (2.0, -0.05), -1.5, -0.05),
    ((2.0, -0.05), (-1.5, 0.3), -1.5, -0.05),
])
def test_worst_over_corners(tmp_path, slow, fast, setup, hold):
    print(f"slow {slow}, fast {fast}: worst setup {setup}, hold {hold}")
    result, _ = figures.collect(make_work(tmp_path, slow=slow, fast=fast))
    assert result["setup_slack_ns"] == pytest.approx(setup)
    assert result["hold_slack_ns"] == pytest.approx(hold)


def test_typical_slack_not_in_worst(tmp_path):
    print("typical session with the smallest slacks does not set the worst")
    typical = timing_log("typical", 0.01, 0.001, power="1.683000e-06")
    result, _ = figures.collect(make_work(tmp_path, logs={"typical": typical}))
    assert result["setup_slack_ns"] == pytest.approx(99.844)
    assert result["hold_slack_ns"] == pytest.approx(0.095)


def test_route_violations_counted(tmp_path):
    print("two violations in the report and the metrics")
    result, _ = figures.collect(make_work(tmp_path, drc=DRC_TWO, violations=2))
    assert result["route_violations"] == 2


def test_main_prints_figures(tmp_path, capsys):
    print("bench output of a clean run")
    assert figures.main(["figures.py", make_work(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "route_violations = 0" in lines
    assert "setup_slack_ns = 99.844" in lines
    assert "hold_slack_ns = 0.095" in lines
    assert "power_uw = 1.683" in lines
    assert "leakage_fast_hot_ua = 0.2000" in lines


def remove(path):
    os.remove(path)


def rewrite(text):
    def apply(path):
        with open(path, "w") as handle:
            handle.write(text)
    return apply


BROKEN_ROUTE = {
    "missing DRC report": ("reports", "5_route_drc.rpt", remove),
    "missing metrics": ("logs", "5_2_route.json", remove),
    "garbled metrics": ("logs", "5_2_route.json", rewrite("{\"detailedroute__route__drc")),
    "metrics without the count": ("logs", "5_2_route.json", rewrite("{\"globalroute__overflow\": 0}")),
    "negative count": ("logs", "5_2_route.json", rewrite(json.dumps({figures.ROUTE_METRIC: -1}))),
    "report disagrees": ("reports", "5_route_drc.rpt", rewrite(DRC_TWO)),
}


@pytest.mark.parametrize("case", sorted(BROKEN_ROUTE))
def test_broken_route_report_fails(tmp_path, case):
    print(f"route report: {case}")
    part, name, damage = BROKEN_ROUTE[case]
    work = make_work(tmp_path)
    damage(os.path.join(work, part, *STAGE, name))
    with pytest.raises(figures.ReportError):
        figures.collect(work)


BROKEN_TIMING = {
    "garbled slack": timing_log("fast", 99.9, "0.0x5"),
    "infinite slack": timing_log("fast", "1e+30", 0.095),
    "not a number": timing_log("fast", "nan", 0.095),
    "extra field": timing_log("fast", "99.9 ns", 0.095),
    "wrong corner": timing_log("slow", 99.9, 0.095),
    "other netlist": timing_log("fast", 99.9, 0.095, cells=126),
    "no power total": timing_log("fast", 99.9, 0.095).replace("Total   ", "Sum     "),
    "unconstrained endpoints": timing_log("fast", 99.9, 0.095, check="Warning: There is 1 unconstrained endpoint.\n"),
    "cut before the figures": timing_log("fast", 99.9, 0.095)[:120],
    "no hold slack": "\n".join(line for line in timing_log("fast", 99.9, 0.095).splitlines()
                               if "hold_slack" not in line),
    "empty": "",
    "no supply": "\n".join(line for line in timing_log("fast", 99.9, 0.095).splitlines()
                           if "supply_v" not in line),
    "garbled leakage": timing_log("fast", 99.9, 0.095, leakage="8.5e-0x7"),
    "leakage over the total": timing_log("fast", 99.9, 0.095, leakage="3.0e-06"),
    "zero leakage": timing_log("fast", 99.9, 0.095, leakage="0.0"),
}


@pytest.mark.parametrize("case", sorted(BROKEN_TIMING))
def test_broken_timing_log_fails(tmp_path, case):
    print(f"fast timing log: {case}")
    work = make_work(tmp_path, logs={"fast": BROKEN_TIMING[case]})
    with pytest.raises(figures.ReportError):
        figures.collect(work)


def test_missing_timing_log_fails(tmp_path, capsys):
    print("no timing log at the slow Liberty")
    work = make_work(tmp_path)
    os.remove(os.path.join(work, "timing", "slow.log"))
    assert figures.main(["figures.py", work]) == 1
    assert "slow.log" in capsys.readouterr().err


def test_missing_work_folder_fails(tmp_path):
    print("no flow work folder")
    assert figures.main(["figures.py", str(tmp_path / "nothing")]) == 1
