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
