import pytest

from secaf import runs


def log(tmp_path, text):
    path = tmp_path / "command.log"
    path.write_text(text)
    return path


def test_printed_reads_its_one_value(tmp_path):
    path = log(tmp_path, "trim_code = 6\nf3db_khz = 612.3\nnoise note: 3\n")
    assert runs.printed(path, "f3db_khz") == 612.3
    assert runs.printed(path, "trim_code") == 6


@pytest.mark.parametrize("text, message", [
    ("f3db_khz = 612.3\nf3db_khz = 611.0\n", "2 times"),
    ("trim_code = 6\n", "0 times"),
    ("f3db_khz = fast\n", "not a number"),
    ("f3db_khz = nan\n", "f3db_khz = nan"),
])
def test_printed_refuses_a_garbled_log(tmp_path, text, message):
    with pytest.raises(runs.Missing, match=message):
        runs.printed(log(tmp_path, text), "f3db_khz")


def test_printed_refuses_a_missing_log(tmp_path):
    with pytest.raises(runs.Missing, match="is missing"):
        runs.printed(tmp_path / "command.log", "f3db_khz")


def test_extraction_is_read_from_the_netlists(tmp_path):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    with pytest.raises(runs.Missing, match="does not show bias extracted"):
        runs.check_extracted(tmp_path, "signoff run x")
    for cell in runs.BLOCKS:
        (netlists / f"{cell}.spice").write_text("")
    runs.check_extracted(tmp_path, "signoff run x")
    (netlists / "secaf_buffer.schematic.spice").write_text("")
    with pytest.raises(runs.Missing, match="does not show buffer extracted"):
        runs.check_extracted(tmp_path, "signoff run x")
    runs.check_extracted(tmp_path, "signoff run x", cells=["secaf_biquad2"])
    with pytest.raises(runs.Missing, match="run `signoff run x` first"):
        runs.check_extracted(tmp_path / "absent", "signoff run x")


def test_list_table_rows():
    lines = runs.list_table("Title", ["A", "B"], [["1", ""]])
    assert lines == [".. list-table:: Title", "   :header-rows: 1", "", "   * - A", "     - B",
                     "   * - 1", "     -", ""]


def test_read_table_missing_and_garbled(tmp_path):
    with pytest.raises(runs.Missing, match="is missing; run `make x` first"):
        runs.read_table(tmp_path / "absent.txt", 2, "make x")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1.0 2.0\n3.0 oops\n")
    with pytest.raises(runs.Missing):
        runs.read_table(garbled, 2, "make x")
    good = tmp_path / "good.txt"
    good.write_text("1.0 2.0\n3.0 4.0\n")
    assert runs.read_table(good, 2, "make x").tolist() == [[1.0, 2.0], [3.0, 4.0]]
