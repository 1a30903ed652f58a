import numpy as np
import pytest

from measure.waves import WaveError, read_table


def write(tmp_path, rows):
    path = tmp_path / "wave.txt"
    path.write_text("time v(out)\n" + "".join(f"{t!r} {v!r}\n" for t, v in rows))
    return path


def test_repeated_time_keeps_the_last_point(tmp_path):
    table = read_table(write(tmp_path, [(0.0, 1.0), (1e-6, 2.0), (1e-6, 3.0), (2e-6, 4.0)]),
                       ["time", "v(out)"])
    assert list(table["time"]) == [0.0, 1e-6, 2e-6]
    assert list(table["v(out)"]) == [1.0, 3.0, 4.0]


def test_time_running_backwards_fails(tmp_path):
    with pytest.raises(WaveError, match="backwards"):
        read_table(write(tmp_path, [(0.0, 1.0), (2e-6, 2.0), (1e-6, 3.0)]), ["time", "v(out)"])


def test_missing_column_and_file_fail(tmp_path):
    with pytest.raises(WaveError, match="no column"):
        read_table(write(tmp_path, [(0.0, 1.0), (1e-6, 2.0)]), ["time", "v(in)"])
    with pytest.raises(WaveError, match="no such"):
        read_table(tmp_path / "absent.txt", ["time"])
