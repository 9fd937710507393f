import pytest

from bumtbf.check import pending


def rows(text, tmp_path):
    path = tmp_path / "pending"
    path.write_text(text)
    return pending.read(path)


@pytest.mark.parametrize("row", [
    "bumtbf:reference  the median is over",
    "bumtbf:goals:kit_median_error_typ_constraints_pct  27% over",
    "open:unseen_points  not met yet",
    "open:timed_paths:*  3% over",
    "bumtbf:tau_agreement:sg13g2_dfrbp_1/rise  not met",
])
def test_waiving_an_accuracy_check_as_a_whole_is_found(row, tmp_path):
    assert pending.waived_accuracy(rows(row + "\n", tmp_path))


@pytest.mark.parametrize("row", [
    "bumtbf:tau_agreement:sg13g2_dfrbp_1/rise  left out of the library, 11.2% apart",
    "open:unseen:sg13g2_dfrbp_1/fall  left out of the library, worst error 2.6 ps",
    "open:sdf  SDF is not written yet",
])
def test_named_items_and_other_rows_pass(row, tmp_path):
    assert not pending.waived_accuracy(rows(row + "\n", tmp_path))


def test_garbled_row_and_missing_file_fail(tmp_path):
    with pytest.raises(pending.PendingError, match="unreadable"):
        rows("open:sdf\n", tmp_path)
    with pytest.raises(pending.PendingError, match="missing"):
        pending.read(tmp_path / "nosuch")


def test_main_fails_on_a_waiver(tmp_path, capsys):
    path = tmp_path / "pending"
    path.write_text("open:sdf  not written\nbumtbf:reference  over\n")
    assert pending.main([str(path)]) == 1
    path.write_text("open:sdf  not written\n")
    assert pending.main([str(path)]) == 0


def test_project_list_has_no_waiver():
    from pathlib import Path
    listed = pending.read(Path(__file__).resolve().parents[1] / "signoff" / "pending")
    assert listed and not pending.waived_accuracy(listed)


def test_main_names_the_list_it_read(tmp_path, capsys):
    path = tmp_path / "open_items"
    path.write_text("open:sdf  not written\n")
    assert pending.main([str(path)]) == 0
    assert capsys.readouterr().out.startswith(f"{path}: 1 open rows")


def test_list_that_is_not_utf8_is_refused(tmp_path, capsys):
    path = tmp_path / "pending"
    path.write_bytes(b"open:sdf  not written \xff\n")
    assert pending.main([str(path)]) == 2
    assert capsys.readouterr().err == f"pending: pending list {path} is not UTF-8 text\n"


def test_key_given_twice_is_refused(tmp_path, capsys):
    path = tmp_path / "pending"
    path.write_text("open:sdf  not written\n\nopen:sync  not built\n"
                    "open:sdf  still not written\n")
    with pytest.raises(pending.PendingError, match=r"open:sdf given twice, at lines 1 and 4"):
        pending.read(path)
    assert pending.main([str(path)]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "lines 1 and 4" in error


def test_keys_that_differ_only_past_a_prefix_are_distinct(tmp_path):
    listed = rows("open:sync  not built\nopen:sync:mtbf_by_hand  needs sync\n", tmp_path)
    assert [key for _, key, _ in listed] == ["open:sync", "open:sync:mtbf_by_hand"]


# the key's grammar

@pytest.mark.parametrize("key", [
    "library:liberty:fast/present",
    "open:metastability:sg13g2_dfrbpq_1/fall",
    "open:review:sync_stage_rules",
    "open:power:all",
    "uart-dense:goals:core_area_um2",
    "early/uart:sdc:driver/*",
    "*:lint",
])
def test_key_of_the_grammar_is_read(key, tmp_path):
    assert [found for _, found, _ in rows(f"{key}  not met yet\n", tmp_path)] == [key]


@pytest.mark.parametrize("row, message", [
    ("open sync  not built", "the key 'open' has no CHECK"),
    ("open  not built", "the key 'open' has no CHECK"),
    ("open:sync:mtbf:by_hand  needs sync", "the key 'open:sync:mtbf:by_hand' has 4 parts"),
    ("OPEN:SYNC  not built", "the key 'OPEN:SYNC' is not lower case"),
    ("open:Sync  not built", "the key 'open:Sync' is not lower case"),
    ("open:sync/  not built", "the part 'sync/' of the key 'open:sync/' ends with '/'"),
    ("open:/sync  not built", "the part '/sync' of the key 'open:/sync' starts with '/'"),
    ("open:a//b  not built", "the part 'a//b' of the key 'open:a//b' holds '//'"),
    ("open:sync:  not built", "the key 'open:sync:' has an empty part"),
    ("open::sync  not built", "the key 'open::sync' has an empty part"),
    (":sync  not built", "the key ':sync' has an empty part"),
    ("open:*:all  not built", "the key 'open:*:all' has '*' in its CHECK"),
    ("open:sync#1  not built", "the key 'open:sync#1' holds '#'"),
    ("open:sdf", "no reason after the key 'open:sdf'"),
])
def test_row_outside_the_grammar_is_refused(row, message, tmp_path, capsys):
    path = tmp_path / "pending"
    path.write_text(f"open:sdf  not written\n\n{row}\n")
    with pytest.raises(pending.PendingError) as caught:
        pending.read(path)
    assert str(caught.value) == f"{path}:3: unreadable row {row!r}: {message}, expected " \
        "NAME:CHECK or NAME:CHECK:ITEM in lower case and then the reason"
    assert pending.main([str(path)]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and f"{path}:3: " in error


def test_key_differing_only_in_case_is_refused_as_a_duplicate(tmp_path, capsys):
    path = tmp_path / "pending"
    path.write_text("open:sync  not built\nopen:sheet  not built\nOPEN:SYNC  not built\n")
    with pytest.raises(pending.PendingError) as caught:
        pending.read(path)
    assert str(caught.value) == f"{path}:3: OPEN:SYNC is open:sync of line 1 given twice, " \
        "since keys are compared case-folded"
