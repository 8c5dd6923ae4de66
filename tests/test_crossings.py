"""The crossings report on made-up signoff sim output."""

import importlib.util
import json
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("crossings_report", ROOT / "crossings" / "report.py")
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)

GAIN = report.Row("gain", "ac.gain_min_db", "locked", min=13, unit="dB")
NOISE = report.Row("noise_figure", "noise.nf_max_db", "locked", max=6, unit="dB")
POWER = report.Row("power", "power.p_active_mw", "locked", max=1.0, unit="mW", corners=["tt"])
STACK = report.Row("stack_dc_mismatch", "ac.v_stack", "locked", min=0.35, max=0.85, unit="V", samples=30)
ROWS = [GAIN, NOISE, POWER, STACK]


@pytest.mark.parametrize("values", [[14.0, 12.5], [12.5, 14.0]])
def test_worst_of_either_order_misses(values):
    limit, verdict, missed = report.judge("ac.gain_min_db", values, "sf", ROWS, ["tt"])
    assert (limit, verdict) == ("at least 13 dB", "missed")
    assert missed == [(GAIN, True)]


def test_max_row_met_and_missed():
    assert report.judge("noise.nf_max_db", [5.9], "fs", ROWS, ["tt"])[1] == "met"
    assert report.judge("noise.nf_max_db", [6.1], "fs", ROWS, ["tt"])[1] == "missed"


def test_failed_measure_misses():
    assert report.judge("noise.nf_max_db", [math.nan], "fs", ROWS, ["tt"])[1] == "missed"


def test_row_of_another_corner_is_for_information():
    limit, verdict, missed = report.judge("power.p_active_mw", [1.2], "ff_hot_1v08", ROWS, ["tt"])
    assert verdict == "missed (row binds at tt only)"
    assert missed == [(POWER, False)]
    assert report.judge("power.p_active_mw", [1.2], "tt", ROWS, ["tt"])[2] == [(POWER, True)]


def test_mismatch_row_binds_at_typical():
    assert report.judge("ac.v_stack", [0.9], "ff_cold", ROWS, ["tt"])[1] == "missed (row binds at tt only)"
    assert report.judge("ac.v_stack", [0.6, 0.34], "tt", ROWS, ["tt"])[1] == "missed"
    assert report.judge("ac.v_stack", [0.6], "tt", ROWS, ["tt"])[0] == "0.35 to 0.85 V"


def test_figure_without_row():
    assert report.judge("ac.i_vdd_ua", [700.0], "sf", ROWS, ["tt"]) == ("", "", [])


def test_summary_line_figures_and_faults():
    shown = report.shown_figures("v_stack=0.597..0.6073(sigma 0.00524), gain_min_db=18.4, s11=none and 3 more")
    assert shown == {"v_stack": (0.597, 0.6073), "gain_min_db": (18.4, 18.4), "s11": None}
    assert report.shown_figures("ngspice: Timestep too small; see run.log") is None
    assert report.shown_figures("no line 'name = number' was printed") is None


def test_log_figures(tmp_path):
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 70.000000\ngn_final            =  3.675249e-01 from=  6.5e-06 to=  7e-06\n"
                                      "err_gn_mv = 1.84e-02\nt_x = failed\n")
    (tmp_path / "post.log").write_text("wake_us = 0.47852\n")
    figures = report.folder_figures(tmp_path)
    assert figures["gn_final"] == [pytest.approx(0.3675249)]
    assert figures["err_gn_mv"] == [pytest.approx(0.0184)]
    assert math.isnan(figures["t_x"][0])
    assert figures["wake_us"] == [0.47852]
    assert "temp" not in figures


def test_missing_log(tmp_path):
    with pytest.raises(report.ReportError, match="missing"):
        report.folder_figures(tmp_path)


def test_logs_disagree_with_signoff():
    with pytest.raises(report.ReportError, match="signoff printed 18.4"):
        report.agree({"gain_min_db": (18.4, 18.4)}, {"gain_min_db": [17.0]}, "ac sf")
    report.agree({"gain_min_db": (18.4, 18.4)}, {"gain_min_db": [18.40002]}, "ac sf")


def write_run(out, summaries, figures):
    """A crossings folder with one ac run at sf and one at fs, as signoff sim leaves it."""
    out.mkdir()
    entry = {"name": "crossings", "benches": ["ac"], "corners": ["sf", "fs"], "samples": 0, "command": "signoff sim ...",
             "exit": 1, "cpu_s": 60.0, "wall_s": 30.0}
    others = [{"name": name, "benches": [], "corners": [], "samples": 0, "command": "", "exit": 0, "cpu_s": 0.0,
               "wall_s": 0.0} for name in ("mismatch", "reference")]
    (out / "run.json").write_text(json.dumps({"command": "make crossings", "started": "now", "schematic": False,
                                              "jobs": 2, "sets": [entry, *others]}))
    (out / "crossings.log").write_text("\n".join(summaries) + "\nNot a sign-off. Schematic of lna_core; runs in x\n")
    for corner, lines in figures.items():
        folder = out / "crossings" / "spec" / "ac" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(lines)


def test_document_keeps_failures_and_misses(tmp_path):
    out = tmp_path / "out"
    write_run(out, ["ac sf: gain_min_db=12.1", "ac fs: ngspice: Timestep too small; see run.log"],
              {"sf": "gain_min_db = 12.1\n"})
    document = tmp_path / "crossings.md"
    missed, failed = report.write_document(out, document)
    text = document.read_text()
    assert text.startswith("Generated by `python3 crossings/report.py")
    assert [(row.name, binds) for _, row, binds, _ in missed] == [("gain", True)]
    assert "| ac | gain_min_db | 12.1 | at least 13 dB | missed |" in text
    assert "Timestep too small" in text and "| failed |" in text
    assert len(failed) == 1 and "| Netlists | schematic of lna_core;" in text


def test_run_without_result_is_failed(tmp_path):
    out = tmp_path / "out"
    write_run(out, ["ac sf: gain_min_db=14"], {"sf": "gain_min_db = 14\n"})
    missed, failed = report.write_document(out, tmp_path / "crossings.md")
    assert missed == []
    assert [(bench, "printed no result" in fault) for _, bench, fault in failed] == [("ac", True)]


def test_no_run_record(tmp_path):
    with pytest.raises(report.ReportError, match="run.json is missing"):
        report.write_document(tmp_path, tmp_path / "crossings.md")


def test_split_case_label_and_title(tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    split = {"name": "split", "benches": ["rx_pd"], "corners": ["ff_hot", "ss_cold"], "samples": 0,
             "at": {"vddlo_offset": -0.24}, "omit": ["rx_pd.i_vdd_na"], "command": "signoff sim ...", "exit": 0,
             "cpu_s": 1.0, "wall_s": 1.0}
    (out / "split.log").write_text("rx_pd ff_hot vddlo_offset=-0.24: i_vdd_na=350, i_pd_ua=1.2\n"
                                   "rx_pd ss_cold vddlo_offset=-0.24: i_vdd_na=2, i_pd_ua=0.01\n"
                                   "Not a sign-off. Schematic of lo_gen; runs in x\n")
    for corner, lines in {"ff_hot": "i_vdd_na = 350\ni_pd_ua = 1.2\n", "ss_cold": "i_vdd_na = 2\ni_pd_ua = 0.01\n"}.items():
        folder = out / "split" / "spec" / "rx_pd" / f"{corner}_vddlo_offset_-0.24"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(lines)
    runs, _ = report.read_set(split, out)
    assert [(run.corner, run.at, run.figures) for run in runs] == [
        ("ff_hot", (("vddlo_offset", -0.24),), {"i_pd_ua": [1.2]}),
        ("ss_cold", (("vddlo_offset", -0.24),), {"i_pd_ua": [0.01]})]
    setting = {"ff_hot": {"process": "ff", "vdd": 1.32, "temp": 70, "res": "bcs"}}
    assert report.case_title("ff_hot", 0, setting, runs[0].at) == "ff_hot with vddlo 1.08 V (ff, vdd 1.32 V, 70 C, bcs passives)"


def test_split_run_binds_at_its_corner():
    pd = report.Row("rx_power_down", "rx_pd.i_pd_ua", "own", max=1.0, unit="uA", corners=["ff_hot"])
    assert report.judge("rx_pd.i_pd_ua", [1.2], "ff_hot", [pd], ["tt"])[2] == [(pd, True)]
    assert report.judge("rx_pd.i_pd_ua", [1.2], "ss_cold", [pd], ["tt"])[2] == [(pd, False)]


def test_split_command_passes_offset(tmp_path):
    command = report.sim_command(report.SPLIT[1], tmp_path, 2, False)
    assert command[command.index("--at") + 1] == "vddlo_offset=-0.24"
    assert command[command.index("--corner") + 1] == "ff_hot,ss_cold_1v32"


def test_receiver_sets_only():
    sets = report.run_sets(["rx"])
    assert [run_set["name"] for run_set in sets] == ["rx", "lo_gen", "lo_gen_start", "rx_pd", "split_lo_high", "split_lo_low"]
    assert all(run_set["corners"] == report.RX_CORNERS for run_set in sets[:4])


def test_unknown_corner_fails(monkeypatch):
    monkeypatch.setattr(report, "RX_CORNERS", ["ss_cold_bcs", "nowhere"])
    with pytest.raises(report.ReportError, match="no corner nowhere"):
        report.run_sets(["rx"])


def test_receiver_run_keeps_earlier_sets(tmp_path, monkeypatch):
    out = tmp_path / "out"
    write_run(out, ["ac sf: gain_min_db=14", "ac fs: gain_min_db=15"], {"sf": "gain_min_db = 14\n", "fs": "gain_min_db = 15\n"})
    monkeypatch.setattr(report, "run_sets", lambda blocks: [{"name": "mismatch", "benches": [], "corners": [], "samples": 0}])
    monkeypatch.setattr(report, "tree_state", lambda: "abc1234")
    monkeypatch.setattr(report.subprocess, "run", lambda *args, **kwargs: type("Done", (), {"returncode": 0})())
    record = report.run_all(out, 2, False, "python3 crossings/report.py --blocks rx", ["rx"])
    assert [entry["name"] for entry in record["sets"]] == ["crossings", "reference", "mismatch"]
    assert [entry["invocation"] for entry in record["sets"]] == [0, 0, 1]
    assert [entry["command"] for entry in record["invocations"]] == ["make crossings", "python3 crossings/report.py --blocks rx"]
    with pytest.raises(report.ReportError, match="other netlists"):
        report.run_all(out, 2, True, "again", ["rx"])
