import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from kirlock import figures  # noqa: E402

RUN = """Circuit: bench
vco_f_b1_vwl_mhz = 750.902
  monitor_bias_vwl_mv = 852.5
rise = 1.2e-09
vco_kvco_1ghz_mhz_per_v = -1.0414e3
loop_bandwidth_mhz = 3.9
"""


def test_every_figure_line_is_read_with_its_sign_and_exponent():
    found = figures.parse(RUN)
    assert found == {"vco_f_b1_vwl_mhz": 750.902, "monitor_bias_vwl_mv": 852.5, "rise": 1.2e-9,
                     "vco_kvco_1ghz_mhz_per_v": -1041.4, "loop_bandwidth_mhz": 3.9}


def test_prefixes_keep_only_named_benches():
    assert set(figures.parse(RUN, {"vco", "monitor"})) == {
        "vco_f_b1_vwl_mhz", "monitor_bias_vwl_mv", "vco_kvco_1ghz_mhz_per_v"}


@pytest.mark.parametrize("line", ["vco_x = 1.2.3", "vco_x = nan", "vco_x 3", "vco_x = ",
                                  "Vco_x = 3", "vco_x = 3 mV"])
def test_a_garbled_line_is_no_figure(line):
    assert "vco_x" not in figures.parse(line)


def test_a_figure_printed_twice_is_refused():
    with pytest.raises(figures.FigureError, match="twice"):
        figures.parse(RUN + "rise = 2e-9\n")


def test_one_wants_exactly_one_value():
    assert figures.one(RUN, "rise") == 1.2e-9
    with pytest.raises(figures.FigureError):
        figures.one(RUN, "fall")
    with pytest.raises(figures.FigureError):
        figures.one(RUN + "rise = 1.2e-9\n", "rise")


def test_a_corner_folder_reads_its_json_or_the_log(tmp_path):
    (tmp_path / "command.log").write_text(RUN + "loop_bandwidth_mhz = 4.1\n")
    assert figures.read(tmp_path)["loop_bandwidth_mhz"] == 4.1
    (tmp_path / "figures.json").write_text(json.dumps({"rise": 2.0}))
    assert figures.read(tmp_path) == {"rise": 2.0}


def test_an_empty_folder_fails(tmp_path):
    with pytest.raises(figures.FigureError):
        figures.read(tmp_path)


def test_need_names_the_missing_figure():
    with pytest.raises(figures.FigureError, match="vco_lock_band_1ghz"):
        figures.need({}, "vco_lock_band_1ghz")
