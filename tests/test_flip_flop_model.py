from pathlib import Path

import pytest

from bumtbf import model

ROOT = Path(__file__).resolve().parents[1]
CELL = "sg13g2_dfrbp_1"
LIBERTIES = ("bumtbf_sample_typ.lib", "bumtbf_library_typ.lib")


@pytest.mark.parametrize("name", LIBERTIES)
def test_sample_flip_flop_carries_tau_and_window(name):
    written = model.read_model(ROOT / "liberty" / name, CELL)
    assert written.tau > 0 and written.window > 0
