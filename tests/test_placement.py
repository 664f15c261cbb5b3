import pytest

from watl.prims.placement import PlacementError, common_centroid, centroids, pattern


@pytest.mark.parametrize("counts, rows", [
    ((1, 4), 1), ((4, 1), 1), ((2, 2), 1), ((2, 3), 1), ((2, 6), 1), ((1, 4, 2), 1),
    ((2, 8), 2), ((2, 4), 2), ((8, 8), 2), ((1, 8), 3), ((2, 2), 4),
])
def test_every_device_keeps_its_count_and_the_common_centroid(counts, rows):
    grid = common_centroid(counts, rows)
    assert len(grid) == rows
    assert all(len(row) == len(grid[0]) for row in grid)
    found = [sum(slot == device for row in grid for slot in row) for device in range(len(counts))]
    assert found == list(counts)
    assert len(set(centroids(grid).values())) == 1


def test_row_patterns():
    assert pattern(common_centroid((1, 4))) == "BBABB"
    assert pattern(common_centroid((4, 1))) == "AABAA"
    assert pattern(common_centroid((2, 6))) == "BBABBABB"
    assert pattern(common_centroid((8, 8), rows=2)) == "ABABABAB/BABABABA"


def test_unequal_counts_in_both_orders_mirror_each_other():
    forward = pattern(common_centroid((2, 6)))
    backward = pattern(common_centroid((6, 2)))
    assert backward == forward.translate(str.maketrans("AB", "BA"))


@pytest.mark.parametrize("counts, rows", [((1, 1), 1), ((1, 3), 1), ((3, 5), 1), ((1, 4), 2)])
def test_odd_counts_that_cannot_share_the_centre_are_refused(counts, rows):
    with pytest.raises(PlacementError, match="cannot share a centroid"):
        common_centroid(counts, rows)


@pytest.mark.parametrize("counts, rows", [((), 1), ((0, 4), 1), ((1, -4), 1), ((1, 2.0), 1), ((1, 4), 0),
                                          ((1, 4), True), (("1", 4), 1)])
def test_garbled_input_is_refused(counts, rows):
    with pytest.raises(PlacementError):
        common_centroid(counts, rows)


def test_a_slot_moved_breaks_the_centroid():
    grid = common_centroid((1, 4))
    grid[0][0], grid[0][2] = grid[0][2], grid[0][0]
    assert len(set(centroids(grid).values())) == 2
