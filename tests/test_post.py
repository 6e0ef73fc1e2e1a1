from pathlib import Path

import pytest

from measure.post import MeasureError, read_table

CASES = Path(__file__).parent / "cases"


def test_table_reads_real_and_complex_columns():
    table = read_table(CASES / "table_ac.dat", ["frequency", "v(a)", "v(b)"])
    assert table["frequency"][1] == pytest.approx(2e6)
    assert table["v(a)"][0] == pytest.approx(0.8 - 0.1j)
    assert table["v(b)"][1] == pytest.approx(0.5 + 0.25j)


def test_table_faults():
    with pytest.raises(MeasureError):
        read_table(CASES / "table_absent.dat", ["frequency"])
    with pytest.raises(MeasureError):
        read_table(CASES / "table_ac.dat", ["frequency", "v(c)"])
    with pytest.raises(MeasureError):
        read_table(CASES / "table_truncated.dat", ["frequency", "v(a)"])
    with pytest.raises(MeasureError):
        read_table(CASES / "table_nan.dat", ["frequency", "v(a)"])
