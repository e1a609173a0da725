# Rule script tests
import os
import pathlib
import random
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CHECK_RULES = ROOT / "layout" / "check_rules.py"
RULE_CASES = ROOT / "tests" / "cases" / "rule_cases.py"
GARBLED_GDS_SEED = 1613
METAL_RULES = ["m1_e", "m1_f", "m2_e", "m2_f", "m3_e", "m3_f", "m4_e", "m4_f", "m5_e", "m5_f", "tm2_br"]

# Violations expected per case, every other figure must be zero
EXPECTED = {
    "lu_tie_19p9": {},
    "lu_tie_20p0": {},
    "lu_tie_20p2": {"lu_b": 1},
    "lu_diagonal_19p9": {},
    "lu_diagonal_20p1": {"lu_b": 1},
    "lu_ring_19p9": {},
    "lu_ring_20p2": {"lu_b": 1},
    "lu_long_strip": {"lu_b": 1},
    "lu_two_ties": {},
    "lu_tie_in_nwell": {"lu_b": 1},
    "lu_ntap_only": {},
    "lu_hierarchy": {"lu_b": 1},
    "m1_space_0p21": {"m1_e": 1},
    "m1_space_0p22": {},
    "m1_run_1p0": {},
    "m1_run_1p1": {"m1_e": 1},
    "m1_width_0p30": {},
    "m1_both_wide_0p21": {"m1_e": 1},
    "m3_space_0p23": {"m3_e": 1},
    "m3_space_0p24": {},
    "m2_to_m5_space_0p23": {"m2_e": 1, "m3_e": 1, "m4_e": 1, "m5_e": 1},
    "m1_wide_0p58": {"m1_f": 1},
    "m1_wide_0p60": {},
    "m1_wide_run_9p5": {},
    "m4_wide_0p58": {"m4_f": 1},
    "tm2_space_4p9": {"tm2_br": 1},
    "tm2_space_5p0": {},
    "tm2_run_45": {},
    "tm2_in_ind": {},
}


@pytest.fixture(scope="session")
def klayout_python():
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE is not set, it must name a Python with the klayout module")
    try:
        done = subprocess.run([python, "-c", "import klayout.db"], capture_output=True, text=True)
    except OSError as error:
        pytest.fail(f"PYTHON_EXE {python} cannot run: {error}")
    if done.returncode != 0:
        pytest.fail(f"{python} cannot import klayout.db: {done.stderr.strip()}")
    return python


@pytest.fixture(scope="session")
def cases(klayout_python, tmp_path_factory):
    folder = tmp_path_factory.mktemp("rule_cases")
    print(f"writing rule cases to {folder}")
    subprocess.run([klayout_python, str(RULE_CASES), str(folder)], check=True)
    return folder


def check(python, path, *options):
    return check_files(python, [path], *options)


def check_files(python, paths, *options):
    print(f"checking {' '.join(path.name for path in paths)} {' '.join(options)}")
    return subprocess.run([python, str(CHECK_RULES), *map(str, paths), *options], capture_output=True, text=True)


def figures(stdout):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", stdout, re.M)}


def assert_fails(done, reason):
    assert done.returncode != 0, done.stdout
    assert reason in done.stderr
    assert not figures(done.stdout), "a check that cannot run must print no figures"


def test_klayout_python_is_usable(klayout_python):
    assert klayout_python


@pytest.mark.parametrize("name", EXPECTED)
def test_case_counts(name, klayout_python, cases):
    done = check(klayout_python, cases / f"{name}.gds")
    assert done.returncode == 0, done.stderr

    expected = {f"{rule}_violations": count for rule, count in EXPECTED[name].items()}
    metal = sum(count for rule, count in EXPECTED[name].items() if rule != "lu_b")
    names = ["lu_b_violations", *(f"{rule}_violations" for rule in METAL_RULES), "metal_space_violations"]
    wanted = {figure: expected.get(figure, 0) for figure in names}
    wanted["metal_space_violations"] = metal
    assert figures(done.stdout) == wanted


def test_missing_file(klayout_python, tmp_path):
    assert_fails(check(klayout_python, tmp_path / "absent.gds"), "does not exist")


def test_random_bytes(klayout_python, tmp_path):
    path = tmp_path / "random.gds"
    path.write_bytes(random.Random(GARBLED_GDS_SEED).randbytes(4096))
    assert_fails(check(klayout_python, path), "not a GDS file")


def test_garbled_records(klayout_python, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02" + random.Random(GARBLED_GDS_SEED).randbytes(4096))
    assert_fails(check(klayout_python, path), "cannot be read")


def test_truncated_file(klayout_python, cases, tmp_path):
    whole = (cases / "m1_wide_0p58.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    assert_fails(check(klayout_python, path), "cannot be read")


def test_empty_layout(klayout_python, cases):
    assert_fails(check(klayout_python, cases / "empty.gds"), "no Activ")


def test_layout_without_activ(klayout_python, cases):
    assert_fails(check(klayout_python, cases / "metal_only.gds"), "no Activ")


def test_no_top_cell(klayout_python, cases):
    assert_fails(check(klayout_python, cases / "no_cell.gds"), "no top cell")


def test_several_top_cells(klayout_python, cases):
    assert_fails(check(klayout_python, cases / "two_tops.gds"), "several top cells")
    assert_fails(check(klayout_python, cases / "two_tops.gds", "--cell", "absent"), "no cell absent")

    done = check(klayout_python, cases / "two_tops.gds", "--cell", "case")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["lu_b_violations"] == 0
    assert figures(done.stdout)["metal_space_violations"] == 0


def test_violation_in_the_second_file_counts(klayout_python, cases):
    done = check_files(klayout_python, [cases / "lu_tie_19p9.gds", cases / "lu_tie_20p2.gds"])
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["lu_b_violations"] == 1
    assert figures(done.stdout)["metal_space_violations"] == 0


def test_violations_add_up_over_files(klayout_python, cases):
    paths = [cases / "lu_tie_20p2.gds", cases / "m1_space_0p21.gds", cases / "lu_ring_20p2.gds"]
    done = check_files(klayout_python, paths)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["lu_b_violations"] == 2
    assert figures(done.stdout)["m1_e_violations"] == 1
    assert figures(done.stdout)["metal_space_violations"] == 1


def test_bad_second_file_fails(klayout_python, cases, tmp_path):
    done = check_files(klayout_python, [cases / "lu_tie_19p9.gds", tmp_path / "absent.gds"])
    assert_fails(done, "does not exist")
    done = check_files(klayout_python, [cases / "lu_tie_19p9.gds", cases / "metal_only.gds"])
    assert_fails(done, "no Activ")
