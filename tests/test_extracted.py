"""The project's own checks on the extracted netlist of the whole TIA layout.

signoff runs the specification's rows on its extraction. The output common mode has no row,
so the ac bench runs here on the netlist that `signoff extract` hands to sign-off, at the seven corners.
"""

import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from rhomatch import spice
from tia import bench

from conftest import signoff_extract


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    path = signoff_extract("tia", tmp_path_factory.mktemp("extracted"))
    text = path.read_text()
    assert ".subckt tia " in text, text[:200]
    assert re.search(r"^R\S* \S+ \S+ [0-9.eE+-]+$", text, re.M), "the extraction holds no wire resistance"
    return path


def test_output_common_mode_after_extraction(extracted, tmp_path):
    corners = list(bench.corners())
    with ThreadPoolExecutor(spice.workers(len(corners))) as pool:
        runs = pool.map(lambda corner: bench.run("ac", corner, extracted, tmp_path / corner,
                                                 need=("vocm_v",)), corners)
    by_corner = dict(zip(corners, runs))
    print({corner: round(figures["vocm_v"], 4) for corner, figures in by_corner.items()})
    bench.common_mode(by_corner)
