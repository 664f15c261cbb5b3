import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def run_watl(*arguments, cwd=None, env=None):
    environment = dict(os.environ, PYTHONPATH=str(ROOT), **(env or {}))
    return subprocess.run([sys.executable, "-m", "watl.cli", *arguments], cwd=cwd, env=environment,
                          capture_output=True, text=True, timeout=300)


@pytest.fixture
def watl():
    return run_watl


def refused(call, *args, **kwargs):
    """The BadArgument that a call raises, whose message must be one line that starts with its argument."""
    from watl.prims import BadArgument

    with pytest.raises(BadArgument) as caught:
        call(*args, **kwargs)
    message = str(caught.value)
    assert "\n" not in message and message.startswith(f"{caught.value.argument}: ")
    return caught.value


def shape_count(top):
    return sum(top.cell.shapes(index).size() for index in top.layout.layer_indexes())
