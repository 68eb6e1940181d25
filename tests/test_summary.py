import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
import summary  # noqa: E402

WHOLE = "whole tt: gain_3432_db=18.158, gain_3960_db=18.852, gain_4488_db=19.219, gain_min_db=18.158\nNot a sign-off.\n"


def test_table_rows(tmp_path):
    path = tmp_path / "whole.txt"
    path.write_text(WHOLE)
    text = summary.table([path])
    assert "| whole | tt | gain_min_db | 18.16 |" in text
    assert "| whole | tt | gain_4488_db | 19.22 |" in text


def test_unknown_bench_lists_every_figure(tmp_path):
    path = tmp_path / "power.txt"
    path.write_text("power ss_hot: supply_mw=17.5, pd_ua=-3e-3\n")
    text = summary.table([path])
    assert "| power | ss_hot | pd_ua | -0.003 |" in text


@pytest.mark.parametrize("body", ["", "row whole_tt, met\n", "whole tt: gain_3432_db=abc\n",
                                  "whole tt: gain_3432_db=18.1, gain_min_db=18.1\n"])
def test_broken_output_fails(tmp_path, body):
    path = tmp_path / "whole.txt"
    path.write_text(body)
    assert summary.main(["summary.py", str(path)]) == 1


def test_missing_file_fails(tmp_path):
    assert summary.main(["summary.py", str(tmp_path / "none.txt")]) == 1
