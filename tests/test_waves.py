import pytest

from lane import waves


def test_reads_named_columns(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" time  v(a)  v(b)\n 0 1 2\n 1e-9 3 4\n")
    time, columns = waves.read(path, ["v(b)"])
    assert time.tolist() == [0, 1e-9] and columns["v(b)"].tolist() == [2, 4]


@pytest.mark.parametrize("text", ["", "time v(a)\n0 1\n", "time v(a)\n0 1\n1 nan\n", "time v(a)\n0 1\n1\n",
                                  "v(a) time\n0 1\n1 2\n", "time v(a)\n1 1\n0 2\n", "time v(c)\n0 1\n1 2\n"])
def test_garbled_tables_fail(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        waves.read(path, ["v(a)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        waves.read(tmp_path / "none.txt", ["v(a)"])


def test_complex_vector_and_frequency_scale(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency frequency v(a) v(a)\n 0 0 1 0\n 1e9 0 0.5 -0.25\n")
    frequency, columns = waves.read(path, ["v(a)"], scale="frequency")
    assert frequency.tolist() == [0, 1e9] and columns["v(a)"].tolist() == [1, 0.5 - 0.25j]
    with pytest.raises(ValueError):
        waves.read(path, ["v(a)"])
