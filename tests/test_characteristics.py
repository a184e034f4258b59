import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CONFIG = CASES / "characteristics.toml"
VALUES = CASES / "characteristics_values.csv"
sys.path.insert(0, str(ROOT / "doc"))

import characteristics  # noqa: E402


def table(values=VALUES, config=CONFIG):
    rows = characteristics.characteristics(characteristics.load_config(config),
                                           characteristics.read_values(values), "abc1234")
    return {row["name"]: row for row in rows}


def generate(tmp_path, values, config=CONFIG):
    output = tmp_path / "characteristics.rst"
    result = subprocess.run(
        [sys.executable, str(ROOT / "doc" / "characteristics.py"), str(values), "abc1234",
         "--config", str(config), "--output", str(output)],
        capture_output=True, text=True)
    return result, output


def test_extremes_follow_the_values_not_the_corners():
    rows = table()
    # lowest at ss and highest at ff for one row, the other way round for the next
    assert (rows["ring_low"]["minimum"], rows["ring_low"]["typical"], rows["ring_low"]["maximum"]) == \
        ("261.5", "325", "408.25")
    assert (rows["ring_high"]["minimum"], rows["ring_high"]["typical"], rows["ring_high"]["maximum"]) == \
        ("1100.25", "1400", "1800.5")


def test_typical_spans_the_values_at_tt():
    row = table()["loop_bandwidth"]
    assert (row["minimum"], row["typical"], row["maximum"]) == ("3.5", "3.72 to 3.96", "4.25")
    assert row["limit"] == "2 to 6"
    assert row["source"] == "model, blocks bench, CI run of commit abc1234"


def test_samples_give_their_extremes_and_no_typical():
    row = table()["relock_mismatch"]
    assert (row["minimum"], row["typical"], row["maximum"]) == ("1.125", "", "1.75")
    assert "3 mismatch samples" in row["conditions"]


def test_a_row_of_one_corner_shows_that_value_alone():
    row = table()["reference_spur"]
    assert (row["minimum"], row["typical"], row["maximum"]) == ("", "-80.5", "")
    assert "ss_105C_1v71 only" in row["conditions"]
    assert row["source"].startswith("extracted vco, loop bench")


def test_a_row_without_values_is_not_measured():
    row = table()["flow_routed"]
    assert (row["minimum"], row["typical"], row["maximum"]) == ("not measured",) * 3
    assert "no value from the flow bench" in row["source"]


def test_a_bench_without_drawn_cells_is_schematic():
    row = table()["divider_recovery"]
    assert (row["minimum"], row["maximum"]) == ("0", "1")
    assert row["source"].startswith("schematic, divider_recovery bench")


def test_the_file_says_how_it_was_made(tmp_path):
    result, output = generate(tmp_path, VALUES)
    assert result.returncode == 0, result.stderr
    head = output.read_text().splitlines()[:3]
    assert "Generated" in head[0] and "commit abc1234" in head[0]
    assert f"characteristics.py {VALUES} abc1234" in head[1]


def test_the_project_configuration_reads_with_its_limits():
    config = characteristics.load_config(ROOT / "signoff" / "kirlock.toml")
    names = [spec["name"] for spec in config["spec"]]
    assert names[0] == "ring_low" and names[-1] == "divider_recovery"
    assert config["corners"] == ["tt_025C_1v80", "ss_105C_1v71", "ff_n40C_1v89"]


def test_a_missing_column_fails(tmp_path):
    lines = VALUES.read_text().splitlines()
    values = tmp_path / "values.csv"
    values.write_text("\n".join(",".join(line.split(",")[:3] + line.split(",")[4:]) for line in lines))
    with pytest.raises(characteristics.DataError, match="missing column unit"):
        table(values)
    result, output = generate(tmp_path, values)
    assert result.returncode != 0 and "missing column" in result.stderr
    assert not output.exists()


@pytest.mark.parametrize("garbled", ["3.7.2", "", "4,25", "nan", "12 MHz"])
def test_a_garbled_number_fails(tmp_path, garbled):
    values = tmp_path / "values.csv"
    values.write_text(VALUES.read_text().replace("ss_105C_1v71,4.25,", f"ss_105C_1v71,{garbled},"))
    with pytest.raises(characteristics.DataError, match=r"values.csv:\d+"):
        table(values)
    result, _ = generate(tmp_path, values)
    assert result.returncode != 0


def test_a_missing_file_fails(tmp_path):
    result, output = generate(tmp_path, tmp_path / "absent.csv")
    assert result.returncode != 0 and "no such file" in result.stderr
    assert not output.exists()
    result, _ = generate(tmp_path, VALUES, config=tmp_path / "absent.toml")
    assert result.returncode != 0


def test_values_of_an_unknown_row_fail(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(VALUES.read_text() + "ring_middle,tt_025C_1v80,700,MHz,schematic\n")
    with pytest.raises(characteristics.DataError, match="ring_middle"):
        table(values)
