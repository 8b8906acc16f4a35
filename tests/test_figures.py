import pytest

from measure.figures import MeasureError, read_pairs, read_table


def test_pairs(tmp_path):
    path = tmp_path / "stim.txt"
    path.write_text("tone_v 0.0015\n# note\nskip 4\n")
    assert read_pairs(path, ["tone_v", "skip"]) == {"tone_v": 0.0015, "skip": 4}


@pytest.mark.parametrize("text", ["tone_v\n", "tone_v abc\n", "tone_v 1 2\n", "tone_v nan\n", "tone_v 1\ntone_v 2\n", "skip 4\n"])
def test_garbled_pairs_fail(tmp_path, text):
    path = tmp_path / "stim.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_pairs(path, ["tone_v"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_pairs(tmp_path / "absent.txt", [])
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.txt", 2)


def test_table(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("1000 512\n2000 513\n")
    assert read_table(path, 2) == [[1000, 512], [2000, 513]]


@pytest.mark.parametrize("text", ["1000 512 7\n", "1000 x\n", ""])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_table(path, 2)
