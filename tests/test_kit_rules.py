import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "kit_rules.py"
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import kit_rules_cases  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (-?\d+)$")


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return kit_rules_cases.write_all(tmp_path_factory.mktemp("kit_rules"))


def run(path, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *options], capture_output=True, text=True)


def measure(path, *options):
    result = run(path, *options)
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            assert match.group(1) not in figures, f"{match.group(1)} printed twice"
            figures[match.group(1)] = int(match.group(2))
    return figures, result.stdout


def places(output, title):
    return [line.split(" at ", 1)[1] for line in output.splitlines() if line.startswith(f"  {title}: ")]


# clean layout
def test_clean_case_reads_every_layer(cases):
    figures, output = measure(cases["clean"])
    assert figures["lu_b_violations"] == 0
    assert figures["wide_space_violations"] == 0
    for layer in ("activ", "nsd", "nsd_block", "psd", "nwell", "cont",
                  "metal1", "metal2", "metal3", "metal4", "metal5", "topmetal2"):
        assert figures[f"{layer}_shapes"] > 0, layer
    assert figures["substrate_ties"] == 1
    assert figures["nplus_areas"] == 1
    assert figures["shapes_read"] == sum(value for name, value in figures.items() if name.endswith("_shapes"))
    assert "LU.b:" not in output and "wide space:" not in output


def test_named_top_cell(cases):
    figures, _ = measure(cases["two_tops"], "--top", "kit_rules_case")
    assert figures["lu_b_violations"] == 0
    assert figures["wide_space_violations"] == 0


# LU.b
def test_lu_b_fails_at_25_um_and_passes_at_15_um(cases):
    figures, output = measure(cases["lu_b_one"])
    assert figures["lu_b_violations"] == 1
    assert figures["nplus_areas"] == 2
    assert places(output, "LU.b") == ["(0.000, 26.000) to (1.000, 28.000) um"]


@pytest.mark.parametrize("name", [
    "lu_b_diagonal", "lu_b_tie_without_contact", "lu_b_tie_in_nwell", "lu_b_nsd_drawn",
])
def test_lu_b_single_violation(cases, name):
    figures, _ = measure(cases[name])
    assert figures["lu_b_violations"] == 1
    assert figures["wide_space_violations"] == 0


def test_lu_b_diagonal_is_euclidean(cases):
    _, output = measure(cases["lu_b_diagonal"])
    assert places(output, "LU.b") == ["(16.500, 16.500) to (17.000, 17.000) um"]


def test_lu_b_flags_the_far_part_of_a_strip(cases):
    figures, output = measure(cases["lu_b_long_strip"])
    assert figures["lu_b_violations"] == 1
    assert places(output, "LU.b") == ["(21.000, 0.200) to (30.000, 0.800) um"]


# wide-metal spacing
@pytest.mark.parametrize("name, count", [
    ("metal1_wide_fail", 1),
    ("metal1_wide_pass", 0),
    ("metal1_narrow_pass", 0),
    ("metal1_both_wide", 1),
    ("metal1_run", 1),
    ("metal1_between_widths", 1),
    ("metal1_very_wide", 1),
    ("metaln_wide_fail", 4),
    ("metaln_narrow_pass", 0),
    ("metal2_very_wide_pass", 0),
    ("metal2_very_wide_fail", 1),
    ("metal2_very_wide_short_run", 0),
    ("topmetal2_fail", 1),
    ("topmetal2_pass", 0),
])
def test_wide_space_count(cases, name, count):
    figures, output = measure(cases[name])
    assert figures["wide_space_violations"] == count
    assert len(places(output, "wide space")) == count
    assert figures["lu_b_violations"] == 0


def test_wide_space_places_and_rules(cases):
    _, output = measure(cases["metal1_run"])
    assert places(output, "wide space") == ["(105.310, 0.000) to (105.520, 1.010) um"]

    _, output = measure(cases["metal1_between_widths"])
    assert "M1.e Metal1 space 0.210 um" in output
    assert "M2." not in output

    _, output = measure(cases["metal2_very_wide_fail"])
    assert "M2.f Metal2 space 0.500 um, below 0.6 um" in output

    _, output = measure(cases["topmetal2_fail"])
    assert "TM2.bR TopMetal2 space 4.900 um, below 5 um" in output


# inputs that must not measure
@pytest.mark.parametrize("name", ["truncated", "garbled", "no_cells", "empty_top", "two_tops", "without_metal1"])
def test_unusable_layout_fails(cases, name):
    result = run(cases[name])
    assert result.returncode != 0
    assert "_violations" not in result.stdout
    assert result.stderr.startswith("kit_rules: ")


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_absent_top_cell_fails(cases):
    result = run(cases["clean"], "--top", "fw_core")
    assert result.returncode != 0
    assert "no cell named fw_core" in result.stderr
