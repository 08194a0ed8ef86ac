import pytest

from tcoil_lna import measure, plots

HEADER = "pin_dbm,fund_dbm,im3_dbm\n"


def write(folder, text):
    path = folder / "twotone.csv"
    path.write_text(text)
    return path


# refused input

@pytest.mark.parametrize("text", [
    "",
    HEADER,
    "pin_dbm,im3_dbm,fund_dbm\n-40,-90,-30\n",
    HEADER + "-40,-30\n",
    HEADER + "-40,-30,-90,0\n",
    HEADER + "-40,-30,x\n",
    HEADER + "-40,nan,-90\n",
    HEADER + "-40,-30,inf\n",
])
def test_garbled_twotone_fails(tmp_path, text):
    with pytest.raises(measure.MeasurementError):
        plots.read_twotone(write(tmp_path, text))


def test_model_needs_three_rows(tmp_path):
    path = write(tmp_path, HEADER + "-40,-30,-90\n-30,-20,-60\n")
    with pytest.raises(measure.MeasurementError, match="at least 3"):
        plots.read_twotone(path, least_rows=3)


def test_missing_runs_fail(tmp_path):
    assert plots.main(["plots", str(tmp_path), str(tmp_path / "runs")]) == 1
    assert not list(tmp_path.glob("*.png"))
