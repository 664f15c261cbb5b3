from fractions import Fraction
from math import ceil

LETTERS = "ABCDEFGH"


class PlacementError(ValueError):
    pass


def common_centroid(counts, rows=1):
    """A grid of device indices (None for an inner dummy) whose devices share the grid's centre.

    Each device's units are placed point-symmetric about the centre, so their centroids agree in x and
    y. A device with an odd count needs the centre slot, so two odd counts cannot share one centroid, and
    the caller must double every count or refuse. Slot pairs are filled from the centre outwards, with
    each device's pairs spread evenly along that order, which interleaves the devices.
    """
    counts = list(counts)
    if not counts or not all(isinstance(count, int) and not isinstance(count, bool) and count > 0
                             for count in counts):
        raise PlacementError(f"unit counts must be positive whole numbers, not {counts!r}")
    if isinstance(rows, bool) or not isinstance(rows, int) or rows < 1:
        raise PlacementError(f"rows must be a positive whole number, not {rows!r}")
    total = sum(counts)
    narrowest = ceil(total / rows)
    for columns in range(narrowest, narrowest + 3):
        grid = _fill(counts, rows, columns)
        if grid is not None:
            return grid
    odd = [index for index, count in enumerate(counts) if count % 2]
    raise PlacementError(f"counts {':'.join(map(str, counts))} cannot share a centroid on {rows} row"
                         f"{'s' if rows > 1 else ''} ({len(odd)} odd counts)")


def _fill(counts, rows, columns):
    cells = rows * columns
    if cells < sum(counts):
        return None
    odd = [index for index, count in enumerate(counts) if count % 2]
    if len(odd) > 1 or (odd and cells % 2 == 0):
        return None

    # SLOT PAIRS FROM THE CENTRE OUT
    middle = ((rows - 1) / 2, (columns - 1) / 2)
    pairs = []
    for row in range(rows):
        for column in range(columns):
            twin = (rows - 1 - row, columns - 1 - column)
            if (row, column) <= twin:
                pairs.append(((row, column), twin))
    # Pairs at one distance are taken by checkerboard colour, so that equal counts on two rows interleave.
    pairs.sort(key=lambda pair: ((pair[0][0] - middle[0]) ** 2 + (pair[0][1] - middle[1]) ** 2,
                                 sum(pair[0]) % 2, pair[0]))

    # Each device's j-th pair aims at position (j + 1/2) P / n along the run of P pairs, and the pairs
    # are handed out in the order of their aims, the device with fewer pairs first on a tie.
    needed = [count // 2 for count in counts]
    run = sum(needed)
    aims = sorted((Fraction(2 * step + 1, 2) * run / needed[index], needed[index], index)
                  for index in range(len(counts)) for step in range(needed[index]))
    grid = [[None] * columns for _ in range(rows)]
    for (first, twin), (_, _, chosen) in zip([pair for pair in pairs if pair[0] != pair[1]], aims):
        grid[first[0]][first[1]] = chosen
        grid[twin[0]][twin[1]] = chosen
    if odd:
        centre = next(first for first, twin in pairs if first == twin)
        grid[centre[0]][centre[1]] = odd[0]
    return grid


def pattern(grid):
    """Rows of letters (A for device 0, '.' for an inner dummy) joined by '/', such as BBABB."""
    return "/".join("".join("." if slot is None else LETTERS[slot] for slot in row) for row in grid)


def centroids(grid):
    """The centroid of each device's slots in (column, row) units, as exact fractions."""
    sums = {}
    for row, slots in enumerate(grid):
        for column, slot in enumerate(slots):
            if slot is not None:
                count, x, y = sums.get(slot, (0, 0, 0))
                sums[slot] = (count + 1, x + column, y + row)
    return {slot: (Fraction(x, count), Fraction(y, count)) for slot, (count, x, y) in sorted(sums.items())}
