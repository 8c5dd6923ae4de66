"""The seq bench script on the sequencer, on its planted fault and on broken benches."""

import shutil
import subprocess

import pytest

from test_files import ROOT


def copy_logic(tmp_path):
    shutil.copytree(ROOT / "logic", tmp_path / "logic")
    shutil.copytree(ROOT / "tests" / "faults", tmp_path / "tests" / "faults")
    return tmp_path


def synthesise(root):
    """The reset test also runs the synthesised netlist, which must come from the RTL as changed."""
    done = subprocess.run(["bash", "logic/flow.sh", "synth"], cwd=root, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stderr


def run_seq(root):
    done = subprocess.run(["bash", "logic/seq.sh"], cwd=root, capture_output=True, text=True, timeout=300)
    figures = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = int(value)
    return done.returncode, figures, done.stderr


def test_clean(tmp_path):
    root = copy_logic(tmp_path)
    synthesise(root)
    code, figures, _ = run_seq(root)
    assert code == 0
    assert figures == {"failures": 0, "unknown_outputs": 0}


def test_planted_fault(tmp_path):
    root = copy_logic(tmp_path)
    subprocess.run(["patch", "-p1", "-i", "tests/faults/seq_fs_count_off_by_one.patch"], cwd=root, check=True,
                   capture_output=True)
    synthesise(root)
    code, figures, _ = run_seq(root)
    assert code == 0
    assert figures["failures"] > 0
    assert figures["unknown_outputs"] == 0


# A ready flop that only a clock edge clears stays unknown through a reset with the clock stopped
def test_reset_unknown(tmp_path):
    root = copy_logic(tmp_path)
    path = root / "logic" / "micwake_seq.sv"
    text = path.read_text()
    start = text.index("// ready two periods after fs")
    tail = text[start:].replace("always_ff @(posedge clk_gated or negedge running)", "always_ff @(posedge clk_gated)", 1)
    path.write_text(text[:start] + tail)
    synthesise(root)
    code, figures, _ = run_seq(root)
    assert code == 0
    assert figures["unknown_outputs"] > 0


@pytest.mark.parametrize("file, old, new, message", [
    ("micwake_seq.sv", "endmodule", "endmodul", "does not compile"),
    ("tb_micwake_seq.sv", '$display("failures = %0d", failures);', "", "0 lines of failures"),
    ("tb_micwake_seq_reset.sv", '"unknown_outputs = %0d"', '"unknown_outputs = many%0d"', "unreadable"),
    ("tb_micwake_seq.sv", "MAX_EVENTS = 2_000_000", "MAX_EVENTS = 1000", "stopped with an error"),
    ("tb_micwake_seq.sv", "MAX_TIME = 20_000_000.0", "MAX_TIME = 1000.0", "stopped with an error"),
])
def test_broken_bench(tmp_path, file, old, new, message):
    root = copy_logic(tmp_path)
    path = root / "logic" / file
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    code, figures, error = run_seq(root)
    assert code != 0
    assert "failures" not in figures or "unknown_outputs" not in figures
    assert message in error


def test_missing_netlist(tmp_path):
    code, figures, error = run_seq(copy_logic(tmp_path))
    assert code != 0
    assert "no synthesised netlist" in error


def test_stale_netlist(tmp_path):
    root = copy_logic(tmp_path)
    synthesise(root)
    path = root / "logic" / "micwake_seq.sv"
    path.write_text(path.read_text() + "\n")
    code, figures, error = run_seq(root)
    assert code != 0
    assert "older than the RTL" in error
