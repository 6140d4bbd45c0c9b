"""Model-over-load table reader"""

import importlib.util

import pytest

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("model_sweep_table", ROOT / "doc" / "model_sweep.py")
table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(table)

HEADER = ",".join(table.COLUMNS)


def test_rows_read_back(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text(HEADER + "\n5e-05,66.0,68.1,2e6,2e6,48.4,48.3,1.2012,1.2010\n"
                    "0.002,76.9,77.1,3.2e6,3.3e6,42.3,42.2,1.2003,1.2003\n")
    rows = table.read_sweep(path)
    print(f"read {len(rows)} loads")
    assert [row["load_a"] for row in rows] == [5e-05, 0.002]
    assert rows[0]["pm_transistor_deg"] == 68.1
    assert table.load_text(rows[0]["load_a"]) == "50 uA"
    assert table.load_text(rows[1]["load_a"]) == "2 mA"


@pytest.mark.parametrize("text", [
    "load,pm\n1,2\n",
    HEADER + "\n5e-05,66.0,68.1,2e6,2e6,48.4,48.3,1.2012\n",
    HEADER + "\n5e-05,66.0,x,2e6,2e6,48.4,48.3,1.2012,1.2010\n",
    HEADER + "\n",
])
def test_bad_sweep_fails(tmp_path, text):
    path = tmp_path / "sweep.csv"
    path.write_text(text)
    with pytest.raises(SystemExit):
        table.read_sweep(path)
