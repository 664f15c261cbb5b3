import json
import os
import sys
import tempfile
import threading
import xml.etree.ElementTree as ElementTree
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"
LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
DBU = 0.001


class KitError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise KitError(f"{KIT} is not installed under {root}")
    return path


def klayout_tech():
    return kit_root() / "libs.tech" / "klayout"


@lru_cache(maxsize=None)
def layers():
    """{"Metal1.drawing": (8, 0), ...} from the kit's layer properties."""
    path = klayout_tech() / "tech" / "sg13g2.lyp"
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise KitError(f"can't read the layer properties {path} ({error})") from None
    found = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].split("/")
        found.setdefault(name.strip(), (int(layer), int(datatype)))
    if "Metal1.drawing" not in found:
        raise KitError(f"no Metal1.drawing in {path}")
    return found


def layer(name):
    try:
        return layers()[name]
    except KeyError:
        raise KitError(f"the kit has no layer {name}") from None


@lru_cache(maxsize=None)
def rules():
    """The drc_rules table of the kit's DRC tech file, in um."""
    path = klayout_tech() / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    try:
        table = json.loads(path.read_text())["drc_rules"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise KitError(f"can't read the DRC table from {path} ({error!r})") from None
    if not isinstance(table, dict):
        raise KitError(f"the drc_rules of {path} is not a table")
    return {key: float(value) for key, value in table.items() if isinstance(value, (int, float))}


def rule(name):
    try:
        return rules()[name]
    except KeyError:
        raise KitError(f"the kit's DRC table has no rule {name}") from None


def to_dbu(microns):
    return int(round(microns / DBU))


# PCELL LIBRARY

_load_lock = threading.Lock()


def _tidy(folder):
    """Remove the kit's preprocessed modules from folder, then folder itself if nothing else is in it."""
    folder = Path(folder)
    cache = folder / "__pycache__"
    for path in [*folder.glob("*_pre.py"), *cache.glob("*_pre.*.pyc")]:
        path.unlink(missing_ok=True)
    for path in (cache, folder):
        try:
            path.rmdir()
        except OSError:
            pass


def _load_kit():
    # The PCells import cni and pypreprocessor while they draw, so these entries stay. They go at the end,
    # as the kit's autorun puts them, so the kit never shadows a module of the caller.
    python = klayout_tech() / "python"
    for path in (python, python / "pycell4klayout-api" / "source" / "python"):
        if str(path) not in sys.path:
            sys.path.append(str(path))

    # The loader writes its preprocessed modules into tempfile.gettempdir() under fixed names and deletes
    # them, so two processes sharing one folder break each other. It gets a folder of its own for the
    # load only. TMPDIR is left alone because the loader reads the folder through tempfile and starts no
    # process.
    saved = tempfile.tempdir
    private = tempfile.mkdtemp(prefix="watl-pcell-")
    tempfile.tempdir = private
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers the library
    finally:
        tempfile.tempdir = saved
        _tidy(private)


def library():
    import pya

    with _load_lock:
        found = pya.Library.library_by_name(LIBRARY)
        if found is None:
            _load_kit()
            found = pya.Library.library_by_name(LIBRARY)
    if found is None:
        raise KitError(f"the kit's PCell library {LIBRARY} did not register")
    return found


def new_layout():
    import pya

    library()
    layout = pya.Layout()
    layout.dbu = DBU
    layout.technology_name = TECHNOLOGY
    # The kit's PCells add layers to a layout in the order that this process first met them, and GDS is
    # written layer by layer, so every kit layer is made here first, in one fixed order.
    for entry in sorted(set(layers().values())):
        layout.layer(*entry)
    return layout


def pcell(layout, name, **params):
    """A variant of a kit PCell; every parameter is passed as a string, as the kit expects."""
    library()
    cell = layout.create_cell(name, LIBRARY, {key: str(value) for key, value in params.items()})
    if cell is None:
        raise KitError(f"the kit has no PCell {name}")
    return cell
