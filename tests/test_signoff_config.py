# ------------------------------------------------------------------
# test_signoff_config.py  The mismatch configuration follows the whole part's
# ------------------------------------------------------------------
# signoff/mismatch.toml repeats the ss corner of the locked limits file,
# because it cannot include that file without its rows. These tests keep
# the copy equal, and keep both configurations on the same blocks.
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    return tomllib.loads((ROOT / "signoff" / name).read_text())


def corner(config, name):
    found = [entry for entry in config.get("corner", []) if entry["name"] == name]
    if len(found) != 1:
        raise ValueError(f"{len(found)} corners named {name}")
    return found[0]


def includes(config):
    value = config.get("include", [])
    return [value] if isinstance(value, str) else list(value)


def test_mismatch_corner_is_the_locked_ss_corner():
    assert corner(load("mismatch.toml"), "ss") == corner(load("sevdel.limits.toml"), "ss")


def test_mismatch_has_only_the_ss_corner():
    assert [entry["name"] for entry in load("mismatch.toml")["corner"]] == ["ss"]


def test_both_configurations_share_the_blocks():
    assert "signoff/blocks.toml" in includes(load("sevdel.toml"))
    assert "signoff/blocks.toml" in includes(load("mismatch.toml"))


def test_no_row_is_in_both_configurations():
    whole = {row["name"] for row in load("sevdel.toml").get("spec", [])}
    whole |= {row["name"] for row in load("sevdel.limits.toml").get("spec", [])}
    moved = {row["name"] for row in load("mismatch.toml")["spec"]}
    assert moved == {"stage2_mismatch", "wake_mismatch", "wake_mismatch_fast", "wake_offset", "wake_offset_input",
                     "wake_servo_gain"}
    assert not whole & moved


def test_a_changed_corner_is_seen():
    locked = dict(corner(load("sevdel.limits.toml"), "ss"))
    locked["vdd"] = 1.98
    assert locked != corner(load("mismatch.toml"), "ss")


def test_a_missing_corner_fails():
    with pytest.raises(ValueError):
        corner(load("mismatch.toml"), "tt")
