# Datasheet tables
import pytest

from sweep_sizer import datasheet
from sweep_sizer.cli import main

HEADER = "row,where,value,unit,netlist\n"


def write(path, lines):
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def test_rows_follow_the_corner_order(tmp_path):
    print("tabling two corners given in the reverse order")
    schematic = write(tmp_path / "s.csv", ["swing,ss_cold trim=0.5,0.72,V,schematic", "swing,tt trim=0.5,0.83,V,schematic"])
    extracted = write(tmp_path / "e.csv", ["swing,tt trim=0.5,0.80,V,layout", "swing,ss_cold trim=0.5,0.69,V,layout"])
    lines = datasheet.tables(["swing"], [schematic], extracted)
    assert lines[2] == "| tt trim=0.5 | 0.83 | 0.8 |"
    assert lines[3] == "| ss_cold trim=0.5 | 0.72 | 0.69 |"


def test_a_place_missing_from_one_run_fails(tmp_path):
    print("tabling a row that the extracted run gives at one corner less")
    schematic = write(tmp_path / "s.csv", ["swing,ss_cold trim=0.5,0.72,V,schematic", "swing,tt trim=0.5,0.83,V,schematic"])
    extracted = write(tmp_path / "e.csv", ["swing,tt trim=0.5,0.80,V,layout"])
    with pytest.raises(datasheet.DatasheetError, match="same places"):
        datasheet.tables(["swing"], [schematic], extracted)


@pytest.mark.parametrize("lines, message", [
    (["swing,tt trim=0.5,abc,V,layout"], "not a number"),
    (["swing,tt trim=0.5,0.8,V"], "fields"),
    (["swing,tt trim=0.5,0.8,V,layout", "swing,tt trim=0.5,0.7,V,layout"], "twice"),
    (["swing,xx_cold trim=0.5,0.8,V,layout"], "corner"),
])
def test_garbled_values_fail(tmp_path, lines, message):
    print(f"tabling a garbled values file ({message})")
    path = write(tmp_path / "bad.csv", lines)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.tables(["swing"], [path], path)


def test_missing_file_and_header_fail(tmp_path, capsys):
    print("tabling a missing values file and one without its header")
    (tmp_path / "bare.csv").write_text("swing,tt trim=0.5,0.8,V,layout\n")
    with pytest.raises(datasheet.DatasheetError, match="first line"):
        datasheet.read_values_csv(tmp_path / "bare.csv")
    assert main(["datasheet", "--schematic", str(tmp_path / "none.csv"), "--extracted",
                 str(tmp_path / "none.csv"), "swing"]) == 1
    assert "was not written" in capsys.readouterr().err
