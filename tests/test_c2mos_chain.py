import concurrent.futures
import importlib.util
from pathlib import Path

import pytest

from basalt import ngspice
from basalt.template import BasaltError

BENCH = Path(__file__).resolve().parent.parent / "benches" / "c2mos_chain.py"
spec = importlib.util.spec_from_file_location("c2mos_chain", BENCH)
chain = importlib.util.module_from_spec(spec)
spec.loader.exec_module(chain)


def test_schematic_chain_shifts_at_one_gigahertz_at_every_corner(tmp_path):
    corners = list(ngspice.corners().values())
    assert len(corners) == 4
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        results = list(pool.map(lambda corner: chain.trial(corner, 1000, tmp_path), corners))
    assert dict(zip((corner.name for corner in corners), results)) == {corner.name: True for corner in corners}


def test_chain_fails_without_models(tmp_path):
    with pytest.raises(BasaltError, match="cornerMOSlv.lib is missing"):
        chain.trial(ngspice.corner("typ_1p20V_25C"), 1000, tmp_path, models=tmp_path)
