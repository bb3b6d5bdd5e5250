import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from alertbias import logic

CASES = Path(__file__).parent / "cases" / "logic"


def test_counts_of_a_passing_bench():
    assert logic.read_counts((CASES / "good.log").read_text()) == {"failures": 0, "reset_unknowns": 0}


def test_counts_of_a_failing_bench():
    assert logic.read_counts((CASES / "failing.log").read_text()) == {"failures": 641, "reset_unknowns": 2}


@pytest.mark.parametrize("name", ["no_reset_count.log", "garbled.log", "twice.log"])
def test_bad_output_is_refused(name):
    with pytest.raises(logic.BenchError):
        logic.read_counts((CASES / name).read_text())


def test_empty_output_is_refused():
    with pytest.raises(logic.BenchError):
        logic.read_counts("")


def test_real_bench_passes(tmp_path):
    result = subprocess.run([sys.executable, "-m", "alertbias.logic", "--dir", str(tmp_path)],
                            cwd=logic.ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "reset_unknowns = 0"]


def test_planted_fault_is_caught(tmp_path):
    tree = tmp_path / "tree"
    for folder in ("rtl", "alertbias"):
        shutil.copytree(logic.ROOT / folder, tree / folder, ignore=shutil.ignore_patterns("__pycache__"))
    patch = logic.ROOT / "tests" / "faults" / "trim_ctrl_decoder_off_by_one.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tree, check=True)
    result = subprocess.run([sys.executable, "-m", "alertbias.logic", "--dir", str(tmp_path / "run")],
                            cwd=tree, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert logic.read_counts(result.stdout)["failures"] > 0


def test_compile_error_prints_no_figure(tmp_path):
    tree = tmp_path / "tree"
    shutil.copytree(logic.ROOT / "alertbias", tree / "alertbias", ignore=shutil.ignore_patterns("__pycache__"))
    (tree / "rtl").mkdir()
    (tree / "rtl" / "trim_ctrl.sv").write_text("module trim_ctrl(;\n")
    shutil.copy(logic.ROOT / "rtl" / "trim_ctrl_tb.sv", tree / "rtl")
    result = subprocess.run([sys.executable, "-m", "alertbias.logic", "--dir", str(tmp_path / "run")],
                            cwd=tree, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
