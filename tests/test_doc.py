import io
from pathlib import Path

import pytest
from docutils.core import publish_doctree
from docutils.utils import SystemMessage

DOC = Path(__file__).resolve().parents[1] / "doc"


@pytest.mark.parametrize("page", sorted(DOC.glob("*.rst")), ids=lambda page: page.name)
def test_page_builds_without_a_warning(page):
    warnings = io.StringIO()
    publish_doctree(page.read_text(), source_path=str(page),
                    settings_overrides={"report_level": 2, "halt_level": 2,
                                        "warning_stream": warnings})
    assert warnings.getvalue() == ""


def test_a_malformed_page_fails():
    broken = "title\n=====\n\n===  ===\na    b\nlonger text  c\n===  ===\n"
    with pytest.raises(SystemMessage):
        publish_doctree(broken, settings_overrides={"report_level": 2, "halt_level": 2,
                                                    "warning_stream": io.StringIO()})
