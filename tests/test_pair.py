import pytest

from watl import prims


def test_abba_netlist_is_written_as_lvs_merges_it():
    pair = prims.pair(nx=2, place="ABBA", dummies=1, name="p")
    assert pair.devices == ["XQA c_a b_a e_a vss npn13G2 Nx=2 m=2", "XQB c_b b_b e_b vss npn13G2 Nx=2 m=2",
                            "XQDUM vss vss vss vss npn13G2 Nx=2 m=2"]
    assert pair.groups[0]["rule"] == "centroid"
    assert [len(pair.units[name]) for name in ("XQA", "XQB", "XQDUM")] == [2, 2, 2]


def test_smaller_unit_is_drawn_on_the_larger_pitch():
    equal = prims.pair(nx=2, place="ABAB", dummies=2, name="p")
    mixed = prims.pair(nx=(2, 1), place="ABAB", dummies=2, name="q")
    assert mixed.groups[0]["pitch"] == equal.groups[0]["pitch"]
    assert mixed.groups[0]["rule"] == "offset"
    assert "XQB c_b b_b e_b vss npn13G2 Nx=1 m=2" in mixed.devices
    assert "XQDUM vss vss vss vss npn13G2 Nx=2 m=4" in mixed.devices


@pytest.mark.parametrize("arguments, argument", [
    ({"dev": "nokit"}, "--dev"), ({"nx": 0}, "--nx"), ({"nx": (2, 11)}, "--nx"), ({"nx": (1, 2, 3)}, "--nx"),
    ({"place": "AB C"}, "--place"), ({"place": "AABB"}, "--place"), ({"dummies": 9}, "--dummies"),
])
def test_api_refuses_bad_input(arguments, argument):
    with pytest.raises(prims.BadArgument) as refused:
        prims.pair(**arguments)
    assert refused.value.argument == argument


def test_shared_emitter_gets_one_track():
    pair = prims.pair(nx=2, place="ABBA", nets={"A": ("o_p", "l_p", "x"), "B": ("o_n", "l_n", "x")})
    assert sorted(pair.pins) == ["l_n", "l_p", "o_n", "o_p", "vss", "x"]
