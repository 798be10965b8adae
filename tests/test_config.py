import tomllib
from pathlib import Path

from balqua import config

ROOT = Path(__file__).resolve().parent.parent


def test_records_keep_benches_and_drop_rows(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    path = config.write(tmp_path, False, [("extra", "benches/extra.spice", "python3 -m balqua.post extra")])
    text = tomllib.loads(path.read_text())
    limits = tomllib.loads((tmp_path / "records.limits.toml").read_text())
    assert "spec" not in text and "fault" not in text
    assert text["include"] == str(tmp_path / "records.limits.toml")
    assert {"pixel", "extra"} <= {bench["name"] for bench in text["bench"]}
    assert [corner["name"] for corner in limits["corner"]] == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def test_crossings_are_outside_the_locked_corners(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    config.write(tmp_path, True, [])
    corners = tomllib.loads((tmp_path / "records.limits.toml").read_text())["corner"]
    found = {(corner["process"], corner["vdd"], corner["temp"], corner["cap"]) for corner in corners}
    assert ("ss", 5.5, -20, "high") in found
    assert ("ff", 4.5, 85, "low") in found
    assert ("ff", 5.5, -20, "high") in found
    assert all(corner["res"] == corner["cap"] for corner in corners)
