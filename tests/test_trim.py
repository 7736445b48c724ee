"""Trim record tests"""

import json

import pytest

from measure.trim import code_for


def record(tmp_path, codes):
    path = tmp_path / "trim_codes.json"
    path.write_text(json.dumps({"codes": codes}))
    return path


def test_code_for_each_range_and_corner(tmp_path):
    path = record(tmp_path, {"low": {"tt": 2, "ss_cold": 7}, "high": {"tt": 5, "ss_cold": 0}})
    assert code_for(path, "tt", 0) == 2
    assert code_for(path, "ss_cold", 0) == 7
    assert code_for(path, "tt", 1) == 5
    assert code_for(path, "ss_cold", 1) == 0


@pytest.mark.parametrize("codes, corner, hirange", [
    ({"low": {"tt": 2}}, "ff_hot", 0),
    ({"low": {"tt": 2}}, "tt", 1),
    ({"low": {"tt": 8}}, "tt", 0),
    ({"low": {"tt": 2.0}}, "tt", 0),
    ({"low": {"tt": True}}, "tt", 0),
    ({"low": {"tt": 2}}, "tt", 2),
])
def test_code_for_rejects_a_missing_or_bad_code(tmp_path, codes, corner, hirange):
    with pytest.raises(ValueError):
        code_for(record(tmp_path, codes), corner, hirange)


def test_code_for_rejects_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(ValueError):
        code_for(tmp_path / "absent.json", "tt", 0)
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"codes\": {\"low\": ")
    with pytest.raises(ValueError):
        code_for(garbled, "tt", 0)
