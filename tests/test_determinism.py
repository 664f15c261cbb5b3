import os
import subprocess
import sys

from conftest import ROOT

CALLS = [
    'prims.pair(nx=2, place="ABBA", name="pair_npn")',
    'prims.pair(dev="sg13_hv_pmos", place="ABAB", name="pair_hvp")',
    'prims.mirror(ratio=(1, 4), name="mirror")',
    'prims.resarray(ratio=(1, 4), connect="series", name="resarray")',
    'prims.caparray(ratio=(1, 4), name="caparray")',
]

SCRIPT = """
import hashlib, sys
from watl import prims
for call in sys.argv[2:]:
    made = eval(call)
    print(hashlib.sha256(made.write(sys.argv[1]).read_bytes()).hexdigest())
"""


def digests(folder, calls):
    result = subprocess.run([sys.executable, "-c", SCRIPT, str(folder), *calls], capture_output=True, text=True,
                            timeout=300, env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert result.returncode == 0, result.stderr
    return result.stdout.split()


def test_gds_does_not_depend_on_what_the_process_drew_before(tmp_path):
    alone = [digests(tmp_path / f"alone{index}", [call])[0] for index, call in enumerate(CALLS)]
    together = digests(tmp_path / "together", CALLS[::-1])[::-1]
    assert alone == together
    again = digests(tmp_path / "again", CALLS[::-1])[::-1]
    assert again == together
