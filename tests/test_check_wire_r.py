import importlib.util
import json
import re
import shutil

import pya
import pytest

from conftest import ROOT
from watl import pdk, prims
from watl.check import wire_r
from watl.check.geometry import load
from watl.prims.draw import Canvas

LENGTH = 40.0
WIDTH = 0.8


def cell(folder, name, draw, pins=None):
    """A cell drawn on a bare layout, with the JSON that the checks read beside it."""
    layout = pya.Layout()
    layout.dbu = pdk.DBU
    top = layout.create_cell(name)
    draw(Canvas(layout, top))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    path.with_suffix(".json").write_text(json.dumps({"name": name, "pins": pins or {}}))
    return path


def stacked_track(canvas, net="wire", length=LENGTH, y=0.0, label="Metal3"):
    """A Metal3 track with a via stack down to Metal1 at each end."""
    canvas.rect("Metal3", 0, y, length, y + WIDTH)
    for x in (0, length - WIDTH):
        canvas.via_stack("Metal1", "Metal3", x, y, x + WIDTH, y + WIDTH)
    x = length / 2 if label == "Metal3" else WIDTH / 2
    canvas.text(f"{label}.text", net, x, y + WIDTH / 2)


def cut_count(path, via):
    layout = pya.Layout()
    layout.read(str(path))
    return layout.top_cell().shapes(layout.layer(*pdk.layer(f"{via}.drawing"))).size()


# HAND CALCULATION

@pytest.mark.parametrize("label", ["Metal3", "Metal1"])
def test_track_against_hand_calculation(tmp_path, label):
    path = cell(tmp_path, "track", lambda canvas: stacked_track(canvas, label=label))
    bound, typical = wire_r.read_magic(), wire_r.read_itf()
    cuts = cut_count(path, "Via1") // 2
    assert cuts == cut_count(path, "Via2") // 2 == 4

    hand = (bound.per_square("Metal3") * LENGTH / WIDTH
            + 2 * bound.per_cut("Via1") / cuts + 2 * bound.per_cut("Via2") / cuts)
    # Kit figures at hrhc: Metal3 103 mohm per square over 40 / 0.8 = 50 squares gives 5.15 ohm, and four
    # arrays of four 20 ohm cuts give 4 x 5 = 20 ohm, so 25.15 ohm. At typ (RPSQ 0.088, RPV 9) it is
    # 4.40 + 9.00 = 13.40 ohm.
    assert hand == pytest.approx(25.15, rel=0.02)
    typical_hand = (typical.per_square("Metal3") * LENGTH / WIDTH
                    + 2 * typical.per_cut("Via1") / cuts + 2 * typical.per_cut("Via2") / cuts)
    assert typical_hand == pytest.approx(13.40, rel=0.02)

    # The bound lies above the plain figure by the extra square of each rectangle and the pads.
    net = wire_r.measure(load(path), "wire")
    assert hand < net.ohms(bound) < 1.1 * hand
    assert typical_hand < net.ohms(typical) < 1.1 * typical_hand

    # The method exactly: one square more than L / W for each rectangle, the pads as squares of their own.
    assert net.squares == pytest.approx({"Metal1": 4.0, "Metal2": 4.0, "Metal3": 51.0, "Metal4": 0, "Metal5": 0})
    assert net.arrays == {"Via1": [cuts, cuts], "Via2": [cuts, cuts], "Via3": [], "Via4": []}

    lines, summary, failures = wire_r.report(path)
    assert failures == 0 and len(lines) == 1
    metal, vias = net.parts(bound)
    assert lines[0].startswith(f"track: wire: {net.ohms(bound):.1f} ohm at hrhc (metal {metal:.1f}, vias {vias:.1f}),"
                               f" {net.ohms(typical):.1f} ohm typ")
    assert "Metal3 51.0 sq" in lines[0] and "Via2 2 arrays of 8 cuts" in lines[0]
    assert summary.startswith("track: wire resistance: bounded, 1 net, 0 failures")
    assert wire_r.main([str(path)]) == 0


def test_one_array_per_landing(tmp_path):
    # Two landings between the same two pieces of metal are two arrays in series.
    def draw(canvas):
        canvas.rect("Metal2", 0, 0, 20, WIDTH)
        canvas.rect("Metal3", 0, 0, 20, WIDTH)
        canvas.via_stack("Metal2", "Metal3", 0, 0, WIDTH, WIDTH)
        canvas.via_stack("Metal2", "Metal3", 10, 0, 10 + 2 * WIDTH, WIDTH)
        canvas.text("Metal2.text", "wire", 5, WIDTH / 2)

    path = cell(tmp_path, "landings", draw)
    net = wire_r.measure(load(path), "wire")
    assert len(net.arrays["Via2"]) == 2 and sum(net.arrays["Via2"]) == cut_count(path, "Via2")
    assert min(net.arrays["Via2"]) == 4 < max(net.arrays["Via2"])


@pytest.mark.parametrize("gap, arrays", [(wire_r.ARRAY_GAP, [2]), (wire_r.ARRAY_GAP + 0.005, [1, 1])])
def test_array_gap(tmp_path, gap, arrays):
    size = 0.19

    def draw(canvas):
        canvas.rect("Metal2", 0, 0, 10, WIDTH)
        canvas.rect("Metal3", 0, 0, 10, WIDTH)
        for x in (1.0, 1.0 + size + gap):
            canvas.rect("Via2", x, 0.3, x + size, 0.3 + size)
        canvas.text("Metal2.text", "wire", 5, WIDTH / 2)

    net = wire_r.measure(load(cell(tmp_path, "gap", draw)), "wire")
    assert net.arrays["Via2"] == arrays


# SLIVERS

def test_stubs_across_a_track_add_only_their_own_squares(tmp_path):
    # The stubs 5 nm apart leave a 5 nm sliver of track between them, which a split into slabs would
    # count as 0.8 / 0.005 = 160 squares.
    stubs = [(5.0, 0.3), (5.305, 0.3), (12.0, 0.6), (20.0, 0.3), (33.0, 1.2)]
    low, high = -1.0, WIDTH + 1.0

    def draw(canvas):
        canvas.rect("Metal3", 0, 0, LENGTH, WIDTH)
        for x, width in stubs:
            canvas.rect("Metal3", x, low, x + width, high)
        canvas.text("Metal3.text", "wire", 1.0, WIDTH / 2)

    net = wire_r.measure(load(cell(tmp_path, "stubs", draw)), "wire")
    expected = (LENGTH + WIDTH) / WIDTH + sum((high - low + width) / width for _, width in stubs)
    assert net.squares["Metal3"] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("step", [0.005, -0.005])
@pytest.mark.parametrize("middle", [10.0, 11.0])
def test_offset_tracks_count_as_drawn(tmp_path, step, middle):
    # Two tracks overlapping by 1 um, the second 5 nm higher or lower, count no more than the two as drawn.
    def draw(canvas):
        canvas.rect("Metal3", 0, 0, middle, WIDTH)
        canvas.rect("Metal3", middle - 1, step, 21, WIDTH + step)
        canvas.text("Metal3.text", "wire", 1.0, WIDTH / 2)

    net = wire_r.measure(load(cell(tmp_path, "offset", draw)), "wire")
    drawn = (middle + WIDTH) / WIDTH + (22 - middle + WIDTH) / WIDTH
    assert net.squares["Metal3"] == pytest.approx(drawn, rel=1e-9)


def test_ring_counts_its_four_sides(tmp_path):
    def draw(canvas):
        canvas.rect("Metal1", 0, 0, 10, 1)
        canvas.rect("Metal1", 0, 9, 10, 10)
        canvas.rect("Metal1", 0, 0, 1, 10)
        canvas.rect("Metal1", 9, 0, 10, 10)
        canvas.text("Metal1.text", "vss", 5, 0.5)

    net = wire_r.measure(load(cell(tmp_path, "ring", draw)), "vss")
    assert net.squares["Metal1"] == pytest.approx(4 * 11.0)


# LARGEST NET

@pytest.mark.parametrize("lengths, largest", [((40.0, 20.0), "a"), ((20.0, 40.0), "b")])
def test_largest_net(tmp_path, lengths, largest):
    def draw(canvas):
        for number, (net, length) in enumerate(zip("ab", lengths)):
            stacked_track(canvas, net=net, length=length, y=4.0 * number)

    lines, summary, failures = wire_r.report(cell(tmp_path, "two", draw))
    assert failures == 0 and [line.split(":")[1].strip() for line in lines] == ["a", "b"]
    assert f", largest {largest} " in summary


# NETS FROM PINS

def test_unlabelled_net_found_from_its_pins(tmp_path):
    def draw(canvas):
        canvas.rect("Metal3", 0, 0, LENGTH, WIDTH)
        canvas.via_stack("Metal3", "Metal4", 0, 0, WIDTH, WIDTH)
        canvas.rect("Metal4", 0, 0, WIDTH, 10)

    pins = {"inner": [["Metal4", [0, 0, WIDTH, 10]], ["Metal3", [0, 0, LENGTH, WIDTH]]]}
    path = cell(tmp_path, "inner", draw, pins)
    lines, summary, failures = wire_r.report(path)
    assert failures == 0 and len(lines) == 1 and lines[0].startswith("inner: inner: ")
    net = wire_r.measure(load(path), "inner")
    assert net.squares["Metal4"] == pytest.approx((10 + WIDTH) / WIDTH)


def test_open_net_fails(tmp_path):
    def draw(canvas):
        stacked_track(canvas)
        canvas.rect("Metal3", 0, 5, 10, 5 + WIDTH)
        canvas.text("Metal3.text", "wire", 5, 5 + WIDTH / 2)

    lines, summary, failures = wire_r.report(cell(tmp_path, "open", draw))
    assert failures == 1 and "wire is open" in lines[0]


# OPENS

def test_labels_on_two_pieces(tmp_path):
    def draw(canvas):
        stacked_track(canvas)
        canvas.rect("Metal1", 0, 5, 10, 5 + WIDTH)
        canvas.text("Metal1.text", "wire", 5, 5 + WIDTH / 2)

    failed(cell(tmp_path, "split", draw), "wire is open in 2 pieces: piece 1 holds the label on Metal1 at"
           " (5.000, 5.400); piece 2 holds the label on Metal3 at (20.000, 0.400)")


def test_island_pin_of_a_mirror(tmp_path):
    # A Metal3 island clear of the mirror, listed as one more vss pin and joined to nothing
    path = prims.mirror().write(tmp_path)
    layout = pya.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    frame = top.dbbox()
    island = pya.DBox(frame.right + 5, frame.top + 5, frame.right + 7, frame.top + 5.5)
    top.shapes(layout.layer(*pdk.layer("Metal3.drawing"))).insert(island)
    layout.write(str(path))
    meta = json.loads(path.with_suffix(".json").read_text())
    (rail,) = meta["pins"]["vss"]
    meta["pins"]["vss"].append(["Metal3", [island.left, island.bottom, island.right, island.top]])
    path.with_suffix(".json").write_text(json.dumps(meta))

    centre = ((rail[1][0] + rail[1][2]) / 2, (rail[1][1] + rail[1][3]) / 2)
    failed(path, "vss is open in 2 pieces: piece 1 holds the label on Metal3 at", nets=("vss",))
    line = wire_r.report(path, ["vss"])[0][0]
    assert f"the pin on Metal3 at ({centre[0]:.3f}, {centre[1]:.3f}); piece 2 holds" in line
    assert line.endswith(f"piece 2 holds the pin on Metal3 at ({island.center().x:.3f}, {island.center().y:.3f}))")


@pytest.mark.parametrize("shift, rise, pieces", [(0, 0, 1), (2.499, 0, 1), (2.5, 0, 2), (2.501, 0, 2),
                                                (0, 0.001, 2)])
def test_pin_at_the_edge_of_the_labelled_piece(tmp_path, shift, rise, pieces):
    # A 2 um Metal3 square on the top edge of the track near its end, moved right until it shares 1 nm of
    # edge, then only a corner, then is 1 nm clear, or 1 nm above the track
    left, bottom = LENGTH - 2.5 + shift, WIDTH + rise
    box = [left, bottom, left + 2, bottom + 2]

    def draw(canvas):
        stacked_track(canvas)
        canvas.rect("Metal3", *box)

    path = cell(tmp_path, "edge", draw, {"wire": [["Metal3", box]]})
    if pieces == 1:
        lines, summary, failures = wire_r.report(path)
        assert failures == 0, lines
        return
    failed(path, "wire is open in 2 pieces: piece 1 holds the label on Metal3 at (20.000, 0.400); piece 2 holds"
           f" the pin on Metal3 at ({left + 1:.3f}, {bottom + 1:.3f})")


def test_gilbert(tmp_path):
    # A cell that carries the internal nets x_p and x_n in its pins only, with every figure as recorded
    spec = importlib.util.spec_from_file_location("gilbert_layout", ROOT / "cells" / "gilbert.py")
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    lines, summary, failures = wire_r.report(script.build(tmp_path))
    assert failures == 0, lines
    assert [line.split(":")[1].strip() for line in lines] == sorted(
        ["rf_p", "rf_n", "em_p", "em_n", "x_p", "x_n", "lo_p", "lo_n", "out_p", "out_n", "vss"])

    recorded = {}
    for row in (ROOT / "runs" / "wire-r-gilbert.md").read_text().splitlines():
        cells = [each.strip() for each in row.strip("|").split("|")]
        if row.startswith("|") and re.fullmatch(r"\d+\.\d", cells[1]):
            recorded[cells[0]] = (cells[1], cells[4])
    found = {}
    for line in lines:
        match = re.match(r"gilbert: (\w+): (\S+) ohm at hrhc \(metal \S+, vias \S+\), (\S+) ohm typ", line)
        found[match[1]] = (match[2], match[3])
    assert len(recorded) == 11 and found == recorded


# FAILURES

def failed(path, text, nets=(), **values):
    lines, summary, failures = wire_r.report(path, nets, **values)
    assert failures >= 1 and "FAIL" in summary, (lines, summary)
    assert any(text in line and "can't bound" in line for line in lines), lines
    if not values:
        assert wire_r.main([str(path), *nets]) == 1


def test_label_metal_missing(tmp_path):
    def draw(canvas):
        canvas.text("Metal3.text", "wire", 5, 0.4)
        canvas.rect("Metal2", 0, 0, 10, WIDTH)

    failed(cell(tmp_path, "bare", draw), "the wire label at (5.000, 0.400) lies on no Metal3")


def test_pin_metal_missing(tmp_path):
    failed(cell(tmp_path, "track", stacked_track, {"wire": [["Metal2", [10, 0, 12, WIDTH]]]}),
           "the wire pin at (11.000, 0.400) lies on no Metal2")


def test_net_not_in_cell(tmp_path, capsys):
    path = cell(tmp_path, "track", stacked_track)
    failed(path, "no label or pin of vdd in the cell", nets=("wire", "vdd"))
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith("track: wire: ") and out[1].startswith("track: vdd: can't bound")
    assert out[2].startswith("track: wire resistance: FAIL, 2 nets, 1 failure")


@pytest.mark.parametrize("broken", ["no gds", "empty gds", "garbled gds", "no shapes"])
def test_broken_gds(tmp_path, broken):
    path = cell(tmp_path, "track", stacked_track)
    if broken == "no gds":
        path.unlink()
    elif broken == "empty gds":
        path.write_bytes(b"")
    elif broken == "garbled gds":
        path.write_bytes(b"\x00\x06\x00\x02garbled")
    else:
        cell(tmp_path, "track", lambda canvas: None)
    failed(path, "wire_r: can't bound")


def test_no_net_at_all(tmp_path):
    failed(cell(tmp_path, "plain", lambda canvas: canvas.rect("Metal3", 0, 0, 10, 1)), "no net is labelled")


@pytest.mark.parametrize("pins", [[["Metal9", [0, 0, 1, 1]]], [["Metal3", [0, 0, 1]]], "Metal3"])
def test_malformed_pins(tmp_path, pins):
    path = cell(tmp_path, "pins", lambda canvas: canvas.rect("Metal3", 0, 0, 10, 1), {"inner": pins})
    failed(path, "inner", nets=("inner",))


def test_malformed_pin_of_a_labelled_net(tmp_path):
    failed(cell(tmp_path, "track", stacked_track, {"wire": [["Metal3", [0, 0, 1]]]}), "a pin of wire is not")


# KIT FILES

def kit_copy(tmp_path, source, edit):
    path = tmp_path / source.name
    shutil.copy(source, path)
    path.write_text(edit(path.read_text(encoding="utf-8")), encoding="utf-8")
    return path


def without_line(text, start, stop, words):
    """text with the line of these words removed from the block between the two marker lines."""
    lines = text.splitlines()
    first = lines.index(start)
    last = lines.index(stop, first + 1) if stop else len(lines)
    hits = [at for at in range(first, last) if lines[at].split() == words]
    assert len(hits) == 1
    del lines[hits[0]]
    return "\n".join(lines) + "\n"


HIGH = "variants (hrhc),(hrlc)"
LOW = "variants (lrhc),(lrlc)"


@pytest.mark.parametrize("words, layer", [(["contact", "via2", "20000"], "Via2"),
                                          (["resist", "(allm3)/metal3", "103"], "Metal3")])
def test_magic_value_missing(tmp_path, words, layer):
    magic = kit_copy(tmp_path, wire_r.magic_file(), lambda text: without_line(text, HIGH, LOW, words))
    values = wire_r.read_magic(magic)
    with pytest.raises(pdk.KitError, match=f"no .* for {layer}"):
        values.per_square(layer) if layer.startswith("Metal") else values.per_cut(layer)
    path = cell(tmp_path, "track", stacked_track)
    failed(path, f"ihp-sg13g2-extract.tech (hrhc) gives no", bound=values)


def test_magic_value_missing_for_an_unused_layer(tmp_path):
    magic = kit_copy(tmp_path, wire_r.magic_file(),
                     lambda text: without_line(text, HIGH, LOW, ["contact", "via4", "20000"]))
    lines, summary, failures = wire_r.report(cell(tmp_path, "track", stacked_track), bound=wire_r.read_magic(magic))
    assert failures == 0


@pytest.mark.parametrize("old, new", [("resist (allm2)/metal2           103", "resist (allm2)/metal2  many"),
                                      ("contact via1          20000", "contact via1"),
                                      ("contact via3          20000", "contact via3 -20000")])
def test_magic_unreadable(tmp_path, old, new):
    magic = kit_copy(tmp_path, wire_r.magic_file(), lambda text: text.replace(old, new, 1))
    with pytest.raises(pdk.KitError, match="line"):
        wire_r.read_magic(magic)


def test_magic_without_the_corner(tmp_path):
    magic = kit_copy(tmp_path, wire_r.magic_file(), lambda text: text.replace("(hrhc)", "(hrxx)"))
    with pytest.raises(pdk.KitError, match="no \\(hrhc\\) variant"):
        wire_r.read_magic(magic)


def test_magic_second_value(tmp_path):
    magic = kit_copy(tmp_path, wire_r.magic_file(),
                     lambda text: text.replace(HIGH, f"{HIGH}\n contact via1 1000", 1))
    with pytest.raises(pdk.KitError, match="a second value for via1"):
        wire_r.read_magic(magic)


def test_itf_value_missing(tmp_path):
    def edit(text):
        return "\n".join(line for line in text.splitlines() if not line.startswith("VIA Via2 ")) + "\n"

    typical = wire_r.read_itf(kit_copy(tmp_path, wire_r.itf_file(), edit))
    failed(cell(tmp_path, "track", stacked_track), "sg13g2_typ.itf (typ) gives no resistance per cut for Via2",
           typical=typical)


@pytest.mark.parametrize("old, new", [("RPSQ=0.088 }", "RPSQ=0.0x8 }"), ("RPV=9 }", "RPV=9"),
                                      ("RPV=9 }", "RPV= }")])
def test_itf_unreadable(tmp_path, old, new):
    with pytest.raises(pdk.KitError):
        wire_r.read_itf(kit_copy(tmp_path, wire_r.itf_file(), lambda text: text.replace(old, new, 1)))


def test_kit_file_missing(tmp_path):
    with pytest.raises(pdk.KitError, match="can't read"):
        wire_r.read_magic(tmp_path / "ihp-sg13g2-extract.tech")
    with pytest.raises(pdk.KitError, match="can't read"):
        wire_r.read_itf(tmp_path / "sg13g2_typ.itf")


def test_kit_not_installed(tmp_path, monkeypatch):
    path = cell(tmp_path, "track", stacked_track)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    failed(path, "ihp-sg13g2 is not installed")
