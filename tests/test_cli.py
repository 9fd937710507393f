from bumtbf import cli, store


def test_wrong_kit_is_a_clear_error(capsys):
    assert cli.main(["--pdk", "nokit", "char"]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_unknown_cell_is_a_clear_error(capsys):
    assert cli.main(["char", "--cells", "sg13g2_nosuch_1"]) == 2
    assert "unknown cell" in capsys.readouterr().err


def test_unknown_family_is_a_clear_error(capsys):
    assert cli.main(["char", "--only", "power"]) == 2
    assert "unknown family" in capsys.readouterr().err


def test_emit_refuses_a_truncated_family(tmp_path, capsys):
    cell = "sg13g2_dfrbp_1"
    digest = store.inputs_hash(cell, "typ")
    for family in store.FAMILIES:
        store.write(store.family_path(tmp_path, "typ", cell, family),
                    {"cell": cell, "corner": "typ", "family": family, "hash": digest,
                     "result": {}})
    path = store.family_path(tmp_path, "typ", cell, "constraint")
    path.write_text(path.read_text()[:30])
    assert cli.main(["--build", str(tmp_path), "emit", "--liberty"]) == 1
    assert "garbled family file" in capsys.readouterr().err
    assert not (tmp_path / "lib").exists()


def test_no_workers_is_refused():
    import pytest
    with pytest.raises(SystemExit):
        cli.main(["char", "--jobs", "0"])
