import inspect
import re
import sys

import pytest

from conftest import ROOT
from watl import prims

sys.path.insert(0, str(ROOT / "doc"))
import figures  # noqa: E402

PAGE = (ROOT / "doc" / "primitives.md").read_text()


@pytest.mark.parametrize("name", sorted(figures.CALLS))
def test_every_figure_shows_a_call_of_the_page(name):
    assert figures.CALLS[name] in PAGE
    assert f"(img/{name}.png)" in PAGE
    assert (ROOT / "doc" / "img" / f"{name}.png").is_file()


def test_every_image_of_the_page_has_its_call():
    shown = re.findall(r"\(img/(\w+)\.png\)", PAGE)
    assert shown and set(shown) == set(figures.CALLS)


@pytest.mark.parametrize("name", sorted(figures.CALLS))
def test_every_call_of_the_page_draws(name):
    made = figures.evaluate(figures.CALLS[name])
    assert isinstance(made, prims.Primitive)
    assert made.devices and made.terminals


def test_the_composed_example_is_the_code_of_its_cell():
    assert inspect.getsource(figures.diffpair.draw) in PAGE
