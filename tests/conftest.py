from pathlib import Path

import pytest

from bouts import encoder, pattern

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="session")
def cases():
    return CASES


@pytest.fixture(scope="session")
def short_pattern():
    ntf = encoder.design_ntf()
    bits = encoder.encode(2**11, 3, 0.5 / 1.2, seed=7, ntf=ntf)
    return pattern.Pattern(bits, 3, 0.5 / 1.2, 7, ntf.obg)
