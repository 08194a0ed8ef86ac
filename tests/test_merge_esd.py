from pathlib import Path

import pytest

from layout import merge_esd

CASES = Path(__file__).parent / "cases"


def merged_instances(tmp_path):
    target = tmp_path / "merged.spice"
    merge_esd.main(CASES / "merge_esd.spice", target)
    return [line.split() for line in target.read_text().splitlines() if line[:1] in "xX"]


def test_parallel_hv_fingers_become_one_instance(tmp_path):
    instances = merged_instances(tmp_path)
    assert len(instances) == 7
    assert instances[0][0] == "X0" and instances[0][-1] == "m=3"
    assert [i[0] for i in instances if i[-1].startswith("m=")] == ["X0"]


def test_reversed_finger_and_lv_fingers_stay_apart(tmp_path):
    names = [i[0] for i in merged_instances(tmp_path)]
    assert "X2" in names and "X4" in names and "X5" in names and "X7" in names and "X8" in names


def test_instance_with_m_is_refused():
    with pytest.raises(ValueError):
        merge_esd.merge(["X0 A G VSS VSS sg13_hv_nmos w=50u l=0.45u m=2\n"])


def test_missing_subckt_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing\n")
    with pytest.raises(SystemExit):
        merge_esd.main(source, tmp_path / "out.spice")
