import json

import pytest

from bumtbf import kit, store

CELL = "sg13g2_dfrbp_1"


def record(family, digest):
    return {"cell": CELL, "corner": "typ", "family": family, "hash": digest, "runs": 1,
            "seconds": 0.1, "result": {"value": 1.0}}


def test_resume_across_two_families(tmp_path):
    digest = store.inputs_hash(CELL, "typ")
    delay = store.family_path(tmp_path, "typ", CELL, "delay")
    constraint = store.family_path(tmp_path, "typ", CELL, "constraint")
    store.write(delay, record("delay", digest))
    assert store.is_current(delay, digest)
    assert not store.is_current(constraint, digest)
    store.write(constraint, record("constraint", digest))
    assert store.is_current(delay, digest) and store.is_current(constraint, digest)


def test_changed_setting_makes_families_stale(tmp_path):
    settings = tmp_path / "settings.toml"
    text = kit.SETTINGS.read_text()
    settings.write_text(text)
    same = store.inputs_hash(CELL, "typ", settings)
    assert same == store.inputs_hash(CELL, "typ")
    settings.write_text(text.replace("bisection_steps = 40", "bisection_steps = 41"))
    changed = store.inputs_hash(CELL, "typ", settings)
    path = store.family_path(tmp_path, "typ", CELL, "delay")
    store.write(path, record("delay", same))
    assert not store.is_current(path, changed)
    with pytest.raises(store.StoreError, match="stale"):
        store.read(path, changed)


def test_truncated_file_fails(tmp_path):
    path = store.family_path(tmp_path, "typ", CELL, "delay")
    store.write(path, record("delay", "x"))
    path.write_text(path.read_text()[:40])
    with pytest.raises(store.StoreError, match="garbled"):
        store.read(path)


def test_missing_file_and_key_fail(tmp_path):
    path = store.family_path(tmp_path, "typ", CELL, "delay")
    with pytest.raises(store.StoreError, match="missing"):
        store.read(path)
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"cell": CELL, "corner": "typ", "family": "delay"}))
    with pytest.raises(store.StoreError, match="no hash"):
        store.read(path)


def test_write_leaves_no_partial_file(tmp_path):
    path = store.family_path(tmp_path, "typ", CELL, "delay")
    store.write(path, record("delay", "x"))
    assert [p.name for p in path.parent.iterdir()] == ["delay.json"]
