import numpy as np
import pytest

from conftest import ROOT
from watl.measure import MeasureError, soa
from watl.sim import Deck, corner_libs, run

AMP = """\
.subckt amp out in bias vdd vss
XP out in vss half
XQ9 vdd bias out vss npn13G2 Nx=1 m=1
XM1 out bias vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1
XR1 vdd out vss rppd w=1u l=2u b=0 m=1
XC1 out vss cap_cmim w=5u l=5u m=1
.ends amp
"""
HALF = """\
.subckt half c b sub
XQ1 c b n sub npn13G2 Nx=2 m=1
XR n sub sub rppd w=1u l=1u b=0 m=1
.ends half
"""
DECK = """\
amp bench
Vdd supply 0 3.3
* the instance
Xdut o i b supply 0 amp
.control
wrdata amp.txt v(o) v(i)
.endc
.end
"""


def schematics(tmp_path, amp=AMP, half=HALF):
    folder = tmp_path / "cells"
    folder.mkdir(exist_ok=True)
    (folder / "amp.spice").write_text(amp)
    if half is not None:
        (folder / "half.spice").write_text(half)
    return folder


def record(**nets):
    """Columns of a short record: each net a list of samples, the rest held at 1 V."""
    size = max(len(values) for values in nets.values())
    table = {"time": np.arange(size) * 1e-12}
    for net in ("o", "i", "b", "supply", "xdut.xp.n"):
        table[f"v({net})"] = np.full(size, 1.0)
    for net, values in nets.items():
        table[f"v({net})"] = np.asarray(values, dtype=float)
    return table


def by_name(figures):
    return {figure.name: figure for figure in figures}


# FLATTENING

def test_devices_are_flattened_through_the_schematics(tmp_path):
    found = {device.path: device for device in soa.devices("amp", schematics(tmp_path))}
    assert sorted(found) == ["xc1", "xm1", "xp.xq1", "xp.xr", "xq9", "xr1"]
    assert found["xp.xq1"].model == "npn13g2"
    assert found["xp.xq1"].nets == {"c": "out", "b": "in", "e": "xp.n", "bn": "vss"}
    assert found["xq9"].nets == {"c": "vdd", "b": "bias", "e": "out", "bn": "vss"}
    assert found["xm1"].nets == {"d": "out", "g": "bias", "s": "vss", "b": "vss"}
    assert soa.ports("amp", tmp_path / "cells") == ["out", "in", "bias", "vdd", "vss"]


def test_the_mixer_holds_its_quad_below_the_gilbert_instance():
    found = {device.path: device for device in soa.devices("mixer")}
    assert found["xg.xq3"].nets == {"c": "out_p", "b": "qb_p", "e": "xg.x_p", "bn": "vss"}
    assert found["xqh"].nets["c"] == "ch"
    assert all(device.model in soa.KIT_DEVICES for device in found.values())


def test_ground_inside_a_cell_stays_ground(tmp_path):
    folder = schematics(tmp_path, half=HALF.replace("XQ1 c b n sub", "XQ1 c b 0 sub"))
    found = {device.path: device for device in soa.devices("amp", folder)}
    assert found["xp.xq1"].nets["e"] == "0"


# BENCH

def test_port_map_from_the_dut_line():
    name, bench = soa.instance(DECK, "amp", ["out", "in", "bias", "vdd", "vss"])
    assert name == "xdut"
    assert bench == {"out": "o", "in": "i", "bias": "b", "vdd": "supply", "vss": "0"}
    assert soa.columns("out", name, bench) == ("v(o)",)
    assert soa.columns("vss", name, bench) == ()
    assert soa.columns("xp.n", name, bench) == ("v(xdut.xp.n)", "v(xdut.xp_n)")


def test_dut_line_of_the_mixer_benches():
    ports = soa.ports("mixer")
    for deck in ("mixconv", "mixp1db"):
        name, bench = soa.instance((ROOT / "benches" / f"{deck}.sp").read_text(), "mixer", ports)
        assert name == "xdut"
        assert bench["lob_p"] == bench["lob_n"] == "lob" and bench["vss"] == "0"


@pytest.mark.parametrize("deck, message", [
    (DECK.replace(" amp\n", " amp2\n"), r"^deck: no instance of amp"),
    (DECK.replace("* the instance\n", "Xdut2 o i b supply 0 amp\n"), r"^deck: 2 instances of amp \(Xdut2, Xdut\)"),
    (DECK.replace("supply 0 amp", "0 amp"), r"^deck: Xdut gives 4 nets for the 5 ports of amp"),
    (DECK.replace("Xdut o i b supply 0 amp", ".subckt wrap a\nXdut o i b supply 0 amp\n.ends"),
     r"^deck: no instance of amp"),
    (DECK.replace("* the instance\n", "+ o\n").replace("Vdd supply 0 3.3\n", ""),
     r"^deck: a continuation line with nothing to continue"),
])
def test_an_unreadable_or_missing_dut_line_fails(deck, message):
    with pytest.raises(MeasureError, match=message):
        soa.instance(deck, "amp", ["out", "in", "bias", "vdd", "vss"])


def test_the_deck_title_is_not_read_as_an_instance():
    with pytest.raises(MeasureError, match=r"^deck: no instance of amp"):
        soa.instance("xdut o i b supply 0 amp\n.end\n", "amp", ["out", "in", "bias", "vdd", "vss"])


# LARGEST VOLTAGES

def test_largest_voltages_of_every_device(tmp_path):
    table = record(**{"o": [1.5, 1.8, 1.6], "i": [0.9, 0.8, 0.1], "b": [1.0, 2.4, 0.2], "supply": [3.3, 3.3, 3.3],
                      "xdut.xp.n": [0.2, 0.1, 0.3]})
    found = by_name(soa.device_voltages(table, DECK, "amp", schematics(tmp_path)))
    assert sorted(found) == ["vbe_xp_xq1", "vbe_xq9", "vce_xp_xq1", "vce_xq9", "vds_xm1", "veb_xp_xq1", "veb_xq9",
                             "vgd_xm1", "vgs_xm1"]
    # xp.xq1: c o, b i, e xp.n
    assert found["vce_xp_xq1"].value == pytest.approx(1.7)
    assert found["vbe_xp_xq1"].value == pytest.approx(0.7)
    assert found["veb_xp_xq1"].value == pytest.approx(0.2)
    # xq9: c supply, b b, e o; xm1: d o, g b, s ground
    assert found["vce_xq9"].value == pytest.approx(1.8)
    assert found["vbe_xq9"].value == pytest.approx(0.6)
    assert found["veb_xq9"].value == pytest.approx(1.4)
    assert found["vds_xm1"].value == pytest.approx(1.8)
    assert found["vgs_xm1"].value == pytest.approx(2.4)
    assert found["vgd_xm1"].value == pytest.approx(1.4)


def test_reverse_junction_stays_negative_while_forward_biased(tmp_path):
    table = record(**{"o": [1.5, 1.5], "i": [0.9, 0.85], "xdut.xp.n": [0.1, 0.1]})
    found = by_name(soa.device_voltages(table, DECK, "amp", schematics(tmp_path)))
    assert found["veb_xp_xq1"].value == pytest.approx(-0.75)


def test_mos_voltages_are_magnitudes(tmp_path):
    table = record(**{"o": [-2.5, 0.5], "b": [-0.5, -2.9]})
    found = by_name(soa.device_voltages(table, DECK, "amp", schematics(tmp_path)))
    assert found["vds_xm1"].value == pytest.approx(2.5)
    assert found["vgs_xm1"].value == pytest.approx(2.9)
    assert found["vgd_xm1"].value == pytest.approx(3.4)


@pytest.mark.parametrize("early, late", [(1.2, 1.4), (1.4, 1.2)])
def test_the_largest_sample_counts_whichever_comes_first(tmp_path, early, late):
    table = record(**{"o": [early + 0.1, 0.5, late + 0.1], "xdut.xp.n": [0.1, 0.1, 0.1]})
    found = by_name(soa.device_voltages(table, DECK, "amp", schematics(tmp_path)))
    assert found["vce_xp_xq1"].value == pytest.approx(1.4)


@pytest.mark.parametrize("first, second, device", [(2.0, 2.5, "xq9"), (2.5, 2.0, "xp.xq1")])
def test_the_largest_device_sets_each_kind(tmp_path, first, second, device):
    # xp.xq1 takes V_CE from o to xp.n, xq9 from supply to o
    table = record(**{"o": [first], "xdut.xp.n": [0.0], "supply": [first + second]})
    figures = soa.device_voltages(table, DECK, "amp", schematics(tmp_path))
    worst = soa.worst(figures)
    assert worst["vce"].device.path == device
    assert worst["vce"].value == pytest.approx(2.5)
    values = soa.printed(figures)
    assert values["vce_max"] == pytest.approx(2.5)
    assert list(values)[:6] == ["vce_max", "vbe_max", "veb_max", "vds_max", "vgs_max", "vgd_max"]
    assert "over 1.6 V (vce_max of npn13G2" in soa.report(figures)[0]


@pytest.mark.parametrize("vce, state", [(1.6, "within"), (1.6005, "over")])
def test_a_device_just_past_its_card_limit_is_reported_over(tmp_path, vce, state):
    table = record(**{"o": [vce], "xdut.xp.n": [0.0], "supply": [1.0]})
    line = soa.report(soa.device_voltages(table, DECK, "amp", schematics(tmp_path)))[0]
    assert line.startswith(f"vce: {vce:.4f} V at xp.xq1, {state} 1.6 V")


def test_inner_net_under_its_extracted_name(tmp_path):
    table = record(o=[1.5])
    table["v(xdut.xp_n)"] = table.pop("v(xdut.xp.n)") * 0.2
    found = by_name(soa.device_voltages(table, DECK, "amp", schematics(tmp_path)))
    assert found["vce_xp_xq1"].value == pytest.approx(1.3)


def test_inner_net_under_both_names_fails(tmp_path):
    table = record(o=[1.5])
    table["v(xdut.xp_n)"] = table["v(xdut.xp.n)"]
    with pytest.raises(MeasureError, match=r"^xp.xq1: its e net xp.n has two columns"):
        soa.device_voltages(table, DECK, "amp", schematics(tmp_path))


def test_upper_case_columns_are_read(tmp_path):
    table = {key.upper(): value for key, value in record(o=[1.5]).items()}
    found = by_name(soa.device_voltages(table, DECK, "amp", schematics(tmp_path)))
    assert found["vce_xp_xq1"].value == pytest.approx(0.5)


# REFUSALS

@pytest.mark.parametrize("net, message", [
    ("xdut.xp.n", r"^xp.xq1: no column for its e net xp.n \(v\(xdut.xp.n\) or v\(xdut.xp_n\)\)"),
    ("supply", r"^xq9: no column for its c net vdd \(v\(supply\)\)"),
])
def test_a_missing_column_fails_naming_device_and_net(tmp_path, net, message):
    table = record(o=[1.5])
    del table[f"v({net})"]
    with pytest.raises(MeasureError, match=message):
        soa.device_voltages(table, DECK, "amp", schematics(tmp_path))


def test_a_non_finite_sample_fails(tmp_path):
    table = record(o=[1.5, np.nan])
    with pytest.raises(MeasureError, match=r"^v\(o\): nan at index 1"):
        soa.device_voltages(table, DECK, "amp", schematics(tmp_path))


def test_a_missing_schematic_fails(tmp_path):
    folder = schematics(tmp_path, half=None)
    with pytest.raises(MeasureError, match=r"^xp: half is not a kit device known here and has no schematic "
                                           r".*/cells/half.spice"):
        soa.devices("amp", folder)
    with pytest.raises(MeasureError, match=r"^nokit: no schematic .*/cells/nokit.spice for nokit"):
        soa.devices("nokit", folder)


@pytest.mark.parametrize("line, message", [
    ("XQ1 c b sub npn13G2 Nx=2 m=1", r"^xp.xq1: npn13G2 takes 4 nets \(c b e bn\), the schematic gives 3"),
    ("XQ1 c b n sub", r"^xp.xq1: sub is not a kit device known here and has no schematic"),
    ("Q1 c b n sub npn13G2", r"^xp: .*only subcircuit instances are read here"),
    ("XQ1", r"^xp: .*can't read instance line"),
    ("XQ1 c b n sub npn13G2 Nx=2 m=1\n.ends half\n.ends half", r"^xp: .*\.ends without \.subckt"),
    ("XP2 c b sub half", r"^xp.xp2: half instantiates itself"),
])
def test_a_garbled_schematic_line_fails(tmp_path, line, message):
    folder = schematics(tmp_path, half=HALF.replace("XQ1 c b n sub npn13G2 Nx=2 m=1", line))
    with pytest.raises(MeasureError, match=message):
        soa.devices("amp", folder)


def test_an_instance_with_too_few_nets_fails(tmp_path):
    folder = schematics(tmp_path, amp=AMP.replace("XP out in vss half", "XP out in half"))
    with pytest.raises(MeasureError, match=r"^xp: 2 nets for the 3 ports of half \(c b sub\)"):
        soa.devices("amp", folder)


# LIMITS

def test_limits_come_from_the_cards_and_the_process_specification():
    assert soa.limit("npn13g2", "vce") == soa.Limit(1.6, "vce_max of npn13G2 in sg13g2_hbt_mod.lib")
    assert soa.limit("npn13g2", "vbe") == soa.Limit(1.6, "vbe_max of npn13G2 in sg13g2_hbt_mod.lib")
    assert soa.limit("npn13g2", "veb").value == 1.0
    assert "BV_EBO" in soa.limit("npn13g2", "veb").source
    for model in ("sg13_hv_nmos", "sg13_hv_pmos"):
        for kind in ("vds", "vgs", "vgd"):
            assert soa.limit(model, kind).value == 3.0
            assert "sg13g2_moshv_parm.lib" in soa.limit(model, kind).source
    assert soa.kit_pins("npn13g2") == ("c", "b", "e", "bn")
    assert soa.kit_pins("sg13_hv_pmos") == ("d", "g", "s", "b")
    with pytest.raises(MeasureError, match=r"^rppd: no limit for vce"):
        soa.limit("rppd", "vce")


# SECOND SIMULATION

def test_known_collector_emitter_voltage_of_one_npn13g2(tmp_path):
    folder = tmp_path / "cells"
    folder.mkdir()
    (folder / "held.spice").write_text(".subckt held c b e sub\nXI c b e sub inner\n.ends held\n")
    (folder / "inner.spice").write_text(".subckt inner c b e sub\nXQ1 c b e sub npn13G2 Nx=1 m=1\n.ends inner\n")
    cells = "\n".join(path.read_text() for path in sorted(folder.iterdir()))
    # The collector steps to 1.45 V and the base falls below the emitter, both at sample times.
    deck = f"""one npn13G2 with its terminals held by sources
{corner_libs(hbt="typ")}
{cells}
Xdut col bas emi 0 held
Vc col 0 pwl(0 1.0 1n 1.45 2n 1.45 3n 1.2)
Vb bas 0 pwl(0 0.9 1.5n 0.9 2.5n 0.05 3n 0.05)
Ve emi 0 0.2
.control
tran 1p 3n
linearize
set wr_vecnames
set wr_singlescale
wrdata held.txt v(col) v(bas) v(emi)
.endc
.end
"""
    result = run(Deck("held", deck), tmp_path / "run")
    found = by_name(soa.device_voltages(result.table("held.txt"), deck, "held", folder))
    assert found["vce_xi_xq1"].value == pytest.approx(1.25, abs=1e-3)
    assert found["vbe_xi_xq1"].value == pytest.approx(0.7, abs=1e-3)
    assert found["veb_xi_xq1"].value == pytest.approx(0.15, abs=1e-3)
