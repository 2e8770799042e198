# =============================================================================
# test_rules.py    tie distance and wide-metal spacing on typed-out layouts
# =============================================================================

import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tests" / "cases"))
import rule_layouts  # noqa: E402


def run(path):
    result = subprocess.run([sys.executable, "-m", "layout.rules", str(path)],
                            cwd=ROOT, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures


@pytest.mark.parametrize("name", sorted(rule_layouts.CASES))
def test_known_answer(name, tmp_path):
    _, expected = rule_layouts.CASES[name]
    code, figures = run(rule_layouts.write(name, tmp_path / f"{name}.gds"))

    for figure, value in expected.items():
        assert figures[figure] == pytest.approx(value, abs=0.005)
    failed = figures["tie_distance_um"] > 20.0 or figures["spacing_violations"] > 0
    assert code == (1 if failed else 0)


def test_missing_gds_fails(tmp_path):
    code, figures = run(tmp_path / "absent.gds")
    assert code == 2 and not figures


def test_unreadable_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    code, figures = run(path)
    assert code == 2 and not figures


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    code, figures = run(path)
    assert code == 2 and not figures
