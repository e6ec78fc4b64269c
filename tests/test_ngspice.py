import os
import subprocess
import sys

import pytest

from basalt.template import ROOT

ASK = """
import os, sys
sys.path.insert(0, {root!r})
from basalt import ngspice
sys.path.insert(0, {benches!r})
import device_study
print(ngspice.cores(), ngspice.workers(), ngspice.workers(8), ngspice.workers(1), device_study.arguments([]).jobs)
"""


def counts(cores):
    """The pool sizes seen by a process held to the given cores."""
    code = ASK.format(root=str(ROOT), benches=str(ROOT / "benches"))
    result = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, check=True,
                            preexec_fn=lambda: os.sched_setaffinity(0, cores))
    return [int(word) for word in result.stdout.split()]


@pytest.mark.parametrize("count", [1, 2])
def test_pools_follow_the_affinity(count):
    cores = set(sorted(os.sched_getaffinity(0))[:count])
    assert len(cores) == count, "the test needs two cores"
    found, default, asked_many, asked_one, study = counts(cores)
    assert found == len(cores)
    assert default == len(cores)
    assert asked_many == len(cores)
    assert asked_one == 1
    assert study == len(cores)
