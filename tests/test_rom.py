# -----------------------------------------------------------------------------
# test_rom.py  ROM code file and its fixed columns
# -----------------------------------------------------------------------------
import pytest

from bidrom import rom


def test_code_file_holds_the_fixed_columns():
    words = rom.load()
    assert rom.column_bits(words, 15) == [1] * 16
    assert rom.column_bits(words, 14) == [1, 0] + [1] * 14


def test_code_file_matches_its_seed():
    words = rom.load()
    assert words == rom.draw(20261223)


@pytest.mark.parametrize("text", ["ABCD\n" * 15, "ABCD\n" * 16 + "1234\n", "ABCG\n" * 16, "ABC\n" * 16])
def test_bad_code_files_fail(tmp_path, text):
    path = tmp_path / "code.hex"
    path.write_text(text)
    with pytest.raises(rom.RomCodeError):
        rom.load(path)
