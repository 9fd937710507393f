import copy

import pytest

from bumtbf.check.unseen import UnseenError, judge

CELL = "sg13g2_dfrbp_1"
EDGE = {"rejected": None, "unseen": {"error": 0.7e-12, "error_relative": 0.0013, "passed": True}}
RESULT = {"edges": {"rise": dict(EDGE), "fall": dict(EDGE)}}


def with_edge(edge, **changes):
    result = copy.deepcopy(RESULT)
    result["edges"][edge].update(changes)
    return result


def test_both_edges_pass():
    assert judge(RESULT, set(), CELL)[1] == []


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_failed_unseen_points_fail(edge):
    result = with_edge(edge, unseen={"error": 3e-12, "error_relative": 0.06, "passed": False})
    assert judge(result, set(), CELL)[1] == [edge]


def test_rejected_fit_must_be_listed():
    result = with_edge("rise", rejected="halves differ by 2.01%")
    assert judge(result, set(), CELL)[1] == ["rise"]
    assert judge(result, {f"open:metastability:fit:{CELL}/rise"}, CELL)[1] == []
    assert judge(result, {f"open:metastability:fit:{CELL}/fall"}, CELL)[1] == ["rise"]


@pytest.mark.parametrize("result", [
    {},
    {"edges": {"rise": EDGE}},
    with_edge("fall", unseen=None),
    with_edge("fall", unseen={"error": "2 ps", "error_relative": 0.01, "passed": True}),
    with_edge("fall", unseen={"error": 1e-12, "passed": "yes"}),
    with_edge("rise", unseen={"error": 1e-12, "passed": True}),
])
def test_missing_or_garbled_result_fails(result):
    with pytest.raises(UnseenError):
        judge(result, set(), CELL)


def test_main_reads_the_metastability_file(characterised, tmp_path, capsys):
    from bumtbf.check.unseen import main
    listed = tmp_path / "pending"
    listed.write_text("open:sdf  not written\n")
    arguments = ["--build", str(characterised), "--cells", CELL, "--pending", str(listed)]
    assert main(arguments) == 2
    assert "no unseen-point result" in capsys.readouterr().err
