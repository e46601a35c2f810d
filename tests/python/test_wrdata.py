"""wrdata reader tests."""

import numpy as np
import pytest

from gulrx_measure import read_wrdata

TRAN = """\
 time            v(a)            v(c)           
 0.00000000e+00  0.00000000e+00  0.00000000e+00 
 1.00000000e-13  2.50000000e-03 -1.00000000e-03 
 4.99000000e-09  9.74698082e-01  5.00000000e-01 
"""

AC = """\
 frequency       v(c)            v(c)            mag(v(c))      
 1.00000000e+06  9.99960523e-01 -6.28293727e-03  9.99980261e-01 
 1.58489319e+06  9.99900845e-01 -9.95719021e-03  9.99950421e-01 
"""


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def test_reads_transient_columns(tmp_path):
    data = read_wrdata(write(tmp_path, TRAN), ["v(a)", "v(c)"])
    assert sorted(data) == ["time", "v(a)", "v(c)"]
    assert np.array_equal(data["time"], [0.0, 1e-13, 4.99e-9])
    assert np.array_equal(data["v(a)"], [0.0, 2.5e-3, 0.974698082])
    assert np.array_equal(data["v(c)"], [0.0, -1e-3, 0.5])


def test_reads_complex_pairs(tmp_path):
    data = read_wrdata(write(tmp_path, AC), ["v(c)", "mag(v(c))"])
    assert data["v(c)"].dtype == complex
    assert data["v(c)"][1] == pytest.approx(0.999900845 - 0.00995719021j)
    assert np.allclose(np.abs(data["v(c)"]), data["mag(v(c))"], rtol=1e-8)
    assert data["frequency"][1] == pytest.approx(1.58489319e6)


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        ("\n  \n", "empty"),
        (TRAN.splitlines()[0] + "\n", "no data"),
        (TRAN.replace("2.50000000e-03", "2.5O000000e-03"), "non-numeric"),
        (TRAN.replace("-1.00000000e-03 \n", "\n"), "fields"),
        (TRAN + " 5.0e-09  1.0e+00\n", "fields"),
        (TRAN.replace("2.50000000e-03", "nan"), "NaN"),
        ("\n".join(TRAN.splitlines()[1:]) + "\n", "header"),
        (" time v(a) v(c) v(a)\n 0.0 1.0 2.0 3.0\n", "repeated"),
    ],
)
def test_rejects_garbled_files(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        read_wrdata(write(tmp_path, text), ["v(a)"])


def test_rejects_missing_column_and_file(tmp_path):
    with pytest.raises(ValueError, match="no column v\\(out\\)"):
        read_wrdata(write(tmp_path, TRAN), ["v(a)", "v(out)"])
    with pytest.raises(ValueError, match="not found"):
        read_wrdata(tmp_path / "absent.txt", ["v(a)"])
