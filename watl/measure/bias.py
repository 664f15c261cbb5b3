from pathlib import Path

from . import soa
from .inputs import MeasureError, number
from .mixer import column, read_deck, read_record
from .startup import spice_names

CELL = "bias"

# Each output current as the biasdc deck writes it, with the sign that makes a current out of the cell positive
OUTPUTS = {"ibias": ("i(vib)", 1), "idp1": ("i(vdp1)", 1), "idp2": ("i(vdp2)", 1), "idn1": ("i(vdn1)", -1),
           "idn2": ("i(vdn2)", -1)}


def mirror_error_pct(ibias, idp1, idp2, idn1, idn2):
    """The largest ratio error between outputs of the same mirror, in %.

    ibias is four units of the PMOS gate line, and idp1 and idp2 two each, so ibias is held to their
    sum. idn1 and idn2 are two NMOS units each.
    """
    currents = {"ibias": ibias, "idp1": idp1, "idp2": idp2, "idn1": idn1, "idn2": idn2}
    for name, value in currents.items():
        number(name, value, positive=True)
    ratios = (idp1 / idp2, idn1 / idn2, ibias / (idp1 + idp2))
    return max(abs(ratio - 1) for ratio in ratios) * 100


def output_currents(table, where="record"):
    """{name: A} of the cell's outputs from a record of one operating point."""
    found = {}
    for name, (vector, sign) in OUTPUTS.items():
        values = column(table, vector, where)
        if values.size != 1:
            raise MeasureError(f"{where}: {values.size} rows, one operating point is needed")
        found[name] = sign * float(values[0])
    return found


def biasdc(folder, record="biasdc.txt"):
    """mirror_err_pct of one biasdc run, then the device voltages of the cell at its operating point."""
    folder = Path(folder)
    deck = read_deck(folder)
    table = spice_names(read_record(folder / record))
    figures = {"mirror_err_pct": mirror_error_pct(**output_currents(table, record))}
    found = soa.device_voltages(table, deck, CELL)
    return figures | soa.printed(found), soa.report(found)
