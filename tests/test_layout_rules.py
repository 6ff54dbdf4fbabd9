# ==============================================================================
# test_layout_rules.py : known answers of the layout rule script
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "layout_rules.py"
CASES = ROOT / "tests" / "cases" / "rule_cases.py"


def klayout_python():
    # The rule script needs KLayout's module, which the system Python lacks.
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE must name the Python that has the klayout module"
    return python


def run(*args):
    result = subprocess.run([klayout_python(), str(SCRIPT), *map(str, args)],
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = int(value)
    return result.returncode, figures


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rule_cases")
    subprocess.run([klayout_python(), str(CASES), str(folder)], check=True, timeout=120)
    return folder


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

EXPECTED = {
    "tie_19p9":           {},
    "tie_20p1":           {"lu_b_violations": 1},
    "tie_19p9_diagonal":  {},
    "tie_20p1_diagonal":  {"lu_b_violations": 1},
    "tie_in_nwell":       {"lu_b_violations": 1},
    "nactive_in_nwell":   {},
    "m1_wide_left_0p21":  {"m1_e_violations": 1},
    "m1_wide_right_0p21": {"m1_e_violations": 1},
    "m1_wide_left_0p23":  {},
    "m1_wide_right_0p23": {},
    "m1_width_at_limit":  {},
    "m1_short_run":       {},
    "m2_wide_left_0p23":  {"m2_e_violations": 1},
    "m2_wide_right_0p23": {"m2_e_violations": 1},
    "m2_wide_left_0p25":  {},
    "m2_huge_left_0p59":  {"m2_f_violations": 1},
    "m2_huge_right_0p59": {"m2_f_violations": 1},
    "m2_huge_left_0p61":  {},
    "tm2_wide_left_4p9":  {"tm2_br_violations": 1},
    "tm2_wide_right_4p9": {"tm2_br_violations": 1},
    "tm2_wide_left_5p1":  {},
    "tm2_short_run":      {},
}


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_known_answer(cases, name):
    code, figures = run(cases / f"{name}.gds")
    assert code == 0
    expected = EXPECTED[name]
    assert figures["violations"] == sum(expected.values())
    for figure, value in figures.items():
        if figure != "violations":
            assert value == expected.get(figure, 0), figure


def test_every_case_has_an_answer(cases):
    assert {path.stem for path in cases.glob("*.gds")} == set(EXPECTED)


# ------------------------------------------------------------------------------
# Inputs that cannot be checked
# ------------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    code, figures = run(tmp_path / "absent.gds")
    assert code != 0 and not figures


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(range(256)) * 4)
    code, figures = run(garbled)
    assert code != 0 and not figures


def test_truncated_gds_fails(cases, tmp_path):
    whole = (cases / "tie_20p1.gds").read_bytes()
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(whole[: len(whole) // 2])
    code, figures = run(truncated)
    assert code != 0 and not figures


def test_unknown_cell_fails(cases):
    code, figures = run(cases / "tie_20p1.gds", "array_core")
    assert code != 0 and not figures


def test_named_cell_is_checked(cases):
    code, figures = run(cases / "tie_20p1.gds", "case")
    assert code == 0 and figures["lu_b_violations"] == 1
