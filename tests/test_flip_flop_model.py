from pathlib import Path

import pytest

from bumtbf import model
from bumtbf.check import pending

ROOT = Path(__file__).resolve().parents[1]
CELL = "sg13g2_dfrbp_1"
LIBERTIES = ("bumtbf_sample_typ.lib", "bumtbf_library_typ.lib")
# the row on signoff/pending that lists this miss
MISS = "open:metastability:sg13g2_dfrbp_1/fall"


@pytest.mark.xfail(strict=True, raises=model.ModelError,
                   reason=f"listed on signoff/pending as {MISS}")
@pytest.mark.parametrize("name", LIBERTIES)
def test_sample_flip_flop_carries_tau_and_window(name):
    written = model.read_model(ROOT / "liberty" / name, CELL)
    assert written.tau > 0 and written.window > 0


def test_miss_is_listed():
    listed = pending.read(ROOT / "signoff" / "pending")
    assert MISS in [key for _, key, _ in listed]
