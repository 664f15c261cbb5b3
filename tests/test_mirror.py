import pytest

from conftest import ROOT
from test_pair_mos import moved
from watl import pdk, prims
from watl.check import centroid, rings
from watl.sim import Deck, corner_libs, run


# NETLIST AS LVS MERGES IT

@pytest.mark.parametrize("ratio, rows, cards", [
    ((1, 4), 1, ["XMREF ref ref vss vss {} m=1", "XMOUT out ref vss vss {} m=4", "XMDUM vss vss vss vss {} m=2"]),
    ((2, 3), 1, ["XMREF ref ref vss vss {} m=2", "XMOUT out ref vss vss {} m=3", "XMDUM vss vss vss vss {} m=2"]),
    ((1, 3), 1, ["XMREF ref ref vss vss {} m=2", "XMOUT out ref vss vss {} m=6", "XMDUM vss vss vss vss {} m=2"]),
    ((1, 4), 2, ["XMREF ref ref vss vss {} m=2", "XMOUT out ref vss vss {} m=8", "XMDUM vss vss vss vss {} m=4"]),
    ((1, 4, 2), 1, ["XMREF ref ref vss vss {} m=1", "XMOUT1 out1 ref vss vss {} m=4", "XMOUT2 out2 ref vss vss {} m=2",
                    "XMDUM vss vss vss vss {} m=2"]),
])
def test_nmos_netlist(ratio, rows, cards):
    made = prims.mirror(ratio=ratio, rows=rows, name="m")
    assert made.devices == [card.format("sg13_hv_nmos w=2u l=1u ng=2") for card in cards]
    outputs = ["out"] if len(ratio) == 2 else ["out1", "out2"]
    assert made.terminals == ["ref", *outputs, "vss"]
    assert made.groups[0]["units"] == [int(card.rsplit("=", 1)[1]) for card in cards[:-1]]


def test_pmos_with_its_own_nwell_net():
    made = prims.mirror(dev="sg13_hv_pmos", ratio=(1, 2), w=4.0, l=2.0, ng=4, rows=2, dummies=0, nwell="vnw",
                        name="m")
    assert made.devices == ["XMREF ref ref vdd vnw sg13_hv_pmos w=4u l=2u ng=4 m=2",
                            "XMOUT out ref vdd vnw sg13_hv_pmos w=4u l=2u ng=4 m=4"]
    assert made.terminals == ["ref", "out", "vdd", "vnw"]
    assert made.guard[0]["kind"] == "ntap" and made.guard[0]["net"] == "vnw"


def test_side_by_side_puts_the_reference_first():
    made = prims.mirror(ratio=(1, 3), centroid=False, name="m")
    assert made.groups == []
    assert "XMOUT out ref vss vss sg13_hv_nmos w=2u l=1u ng=2 m=3" in made.devices
    reference = made.units["XMREF"][0][0]
    outputs = sorted(area[0] for area in made.units["XMOUT"])
    dummies = sorted(area[0] for area in made.units["XMDUM"])
    assert dummies[0] < reference < outputs[0] and outputs[-1] < dummies[1]


# PLACEMENT

@pytest.mark.parametrize("dev, ratio, rows, place", [
    ("sg13_hv_nmos", (1, 4), 1, "BBABB"),
    ("sg13_hv_nmos", (1, 4, 2), 1, "BCBABCB"),
    ("sg13_hv_pmos", (1, 3), 2, "BABB/BBAB"),
    ("sg13_hv_pmos", (2, 3), 1, "BABAB"),
    ("sg13_hv_pmos", (1, 1), 3, "B./AA/.B"),
])
def test_units_pitch_and_checks(tmp_path, dev, ratio, rows, place):
    made = prims.mirror(dev=dev, ratio=ratio, rows=rows, name="m")
    group = made.groups[0]
    assert group["place"] == place and group["rule"] == "centroid"
    for letter, device in zip("ABC", group["devices"]):
        assert len(made.units[device]) == place.count(letter)
    assert len(made.units["XMDUM"]) == 2 * rows + place.count(".")
    lefts = sorted({area[0] for areas in made.units.values() for area in areas})
    assert {round(right - left, 4) for left, right in zip(lefts, lefts[1:])} == {group["pitch"]}
    path = made.write(tmp_path)
    assert centroid.check(path, require=True) == []
    assert rings.check(path) == []


@pytest.mark.parametrize("dx, dy, message", [(5, 0, None), (6, 0, "XMREF right of XMOUT"),
                                             (-6, 0, "XMOUT right of XMREF"), (0, 6, "XMREF above XMOUT"),
                                             (0, -6, "XMOUT above XMREF")])
def test_reference_moved_past_the_limit(tmp_path, dx, dy, message):
    path = prims.mirror(ratio=(1, 4), name="m").write(tmp_path)
    failures = centroid.check(moved(path, "XMREF", 0, dx, dy, tmp_path / "moved"))
    if message is None:
        assert failures == []
    else:
        assert len(failures) == 1 and message in failures[0]


def test_output_moved_on_two_rows(tmp_path):
    # One of six output units moved by 31 nm moves the output centroid by 5.2 nm.
    path = prims.mirror(dev="sg13_hv_pmos", ratio=(1, 3), rows=2, name="m").write(tmp_path)
    assert centroid.check(moved(path, "XMOUT", 2, 0, 30, tmp_path / "within")) == []
    failures = centroid.check(moved(path, "XMOUT", 2, 0, 31, tmp_path / "past"))
    assert len(failures) == 1 and "XMOUT above XMREF" in failures[0]


# BAD INPUT

@pytest.mark.parametrize("arguments, argument", [
    ({"dev": "nokit"}, "--dev"),
    ({"dev": "npn13G2"}, "--dev"),
    ({"ratio": (1, 0)}, "--ratio"),
    ({"ratio": (4,)}, "--ratio"),
    ({"ratio": (1, 9)}, "--ratio"),
    ({"ratio": (-1, 4)}, "--ratio"),
    ({"ratio": (1.0, 4)}, "--ratio"),
    ({"ratio": "1:4"}, "--ratio"),
    ({"nwell": "vdd"}, "--nwell"),
    ({"dev": "sg13_hv_pmos", "nwell": "v dd"}, "--nwell"),
    ({"w": 0.5}, "--w"),
    ({"l": 0.44}, "--l"),
    ({"ng": 0}, "--ng"),
    ({"w": "wide"}, "--w"),
    ({"l": None}, "--l"),
    ({"rows": 0}, "--rows"),
    ({"rows": 5}, "--rows"),
    ({"dummies": -1}, "--dummies"),
    ({"centroid": "yes"}, "--centroid"),
])
def test_api_refuses_bad_input_before_drawing(arguments, argument):
    layout = pdk.new_layout()
    with pytest.raises(prims.BadArgument) as refused:
        prims.mirror(layout=layout, **arguments)
    assert refused.value.argument == argument
    assert "allowed:" in str(refused.value)
    assert layout.cells() == 0


def test_ratio_message():
    with pytest.raises(prims.BadArgument) as refused:
        prims.mirror(ratio=(1, 0))
    assert str(refused.value) == ("--ratio: '1:0' has a term out of range; allowed: two or more whole numbers 1 to 8"
                                  " such as 1:4")


# DETERMINISM

def test_same_arguments_give_the_same_bytes(tmp_path):
    paths = [prims.mirror(dev="sg13_hv_pmos", ratio=(1, 3), rows=2, name="m").write(tmp_path / folder)
             for folder in "ab"]
    assert paths[0].read_bytes() == paths[1].read_bytes()


# BENCH

def simulate(tmp_path, name, body, replace=None):
    """A deck on the schematics of mirror_n14 and mirror_p2d with the kit's typical HV MOS models."""
    cells = "".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in ("mirror_n14", "mirror_p2d"))
    for old, new in (replace or {}).items():
        assert old in cells
        cells = cells.replace(old, new)
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "cells.spice").write_text(cells)
    title, rest = body.split("\n", 1)
    text = f"{title}\n{corner_libs(mos='tt')}\n.param vdd = 3.3\n.include cells.spice\n{rest}"
    return run(Deck(name, text), tmp_path).figures


def bench(tmp_path, name, replace=None):
    return simulate(tmp_path, name, (ROOT / "benches" / "mirror.sp").read_text(), replace)


def test_schematic_ratio_is_exact(tmp_path):
    found = bench(tmp_path, "plain")
    assert abs(found["mirror_n14_err"]) < 1e-4
    assert abs(found["mirror_p2d_err"]) < 1e-4
    assert found["iout_n_ua"] == pytest.approx(8, rel=1e-5)
    assert found["iout_p_ua"] == pytest.approx(3, rel=1e-5)


def test_one_output_unit_too_many_reads_plus_25_percent(tmp_path):
    # A sense swapped to reference over output would read -20 %, and a lost factor of 4 would read -75 or +400 %.
    found = bench(tmp_path, "five", {"XMOUT out ref vss vss sg13_hv_nmos w=2u l=1u ng=2 m=4":
                                     "XMOUT out ref vss vss sg13_hv_nmos w=2u l=1u ng=2 m=5",
                                     "XMOUT out ref vdd vdd sg13_hv_pmos w=2u l=1u ng=2 m=6":
                                     "XMOUT out ref vdd vdd sg13_hv_pmos w=2u l=1u ng=2 m=4"})
    assert found["mirror_n14_err"] == pytest.approx(25, abs=0.01)
    assert found["mirror_p2d_err"] == pytest.approx(100 * (4 / 6 - 1), abs=0.01)


def test_output_current_equals_a_separate_operating_point(tmp_path):
    (tmp_path / "bench").mkdir()
    plain = bench(tmp_path / "bench", "plain")
    deck = ("mirror check: the output devices alone at the bench's own gate voltages\n"
            f"Vgn gn 0 {plain['vref_n']}\n"
            "Xn gn gn 0 0 sg13_hv_nmos w=2u l=1u ng=2 m=4\n"
            "Vdd vdd 0 3.3\n"
            f"Vgp gp vdd {-plain['vsg_p']}\n"
            "Xp gp gp vdd vdd sg13_hv_pmos w=2u l=1u ng=2 m=6\n"
            ".control\nop\nlet iout_n_ua = -i(vgn) / 1u\nlet iout_p_ua = i(vgp) / 1u\nprint iout_n_ua iout_p_ua\n"
            ".endc\n.end\n")
    alone = simulate(tmp_path, "alone", deck)
    # The printed gate voltages carry five digits, about 0.02 % of the current in moderate inversion.
    assert alone["iout_n_ua"] == pytest.approx(plain["iout_n_ua"], rel=1e-3)
    assert alone["iout_p_ua"] == pytest.approx(plain["iout_p_ua"], rel=1e-3)
