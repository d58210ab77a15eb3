"""LU.b and wide-metal spacing, measured on drawn GDS cells."""

import math
import sys
from pathlib import Path

import klayout.db as db

# Layer numbers are those of the kit's layer table, klayout/tech/sg13g2.lyp.
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METAL1 = (8, 0)
METALN = [(10, 0), (30, 0), (50, 0), (67, 0)]
TOPMETAL2 = (134, 0)

# rule values in um, as in the kit's rule_decks/sg13g2_tech_default.json
TIE_REACH = 20.0
METAL1_WIDE = dict(space=0.22, width=0.3, run=1.0)
METALN_WIDE = dict(space=0.24, width=0.39, run=1.0)
METALN_VERY_WIDE = dict(space=0.6, width=10.0, run=10.0)
TOPMETAL2_WIDE = dict(space=5.0, width=5.0, run=50.0)

# wide-metal rules by the names of the kit's rule decks
WIDE_METAL_RULES = [("M1.e", "Metal1", METAL1, METAL1_WIDE)]
for number, layer in enumerate(METALN, start=2):
    WIDE_METAL_RULES += [(f"M{number}.e", f"Metal{number}", layer, METALN_WIDE),
                         (f"M{number}.f", f"Metal{number}", layer, METALN_VERY_WIDE)]
WIDE_METAL_RULES.append(("TM2.bR", "TopMetal2", TOPMETAL2, TOPMETAL2_WIDE))

SHOWN = 3


class LayoutError(Exception):
    """A GDS file that can't be measured."""


class Cell:
    """The flattened top cell of one GDS file, with its layers as merged regions."""

    def __init__(self, path):
        if not Path(path).is_file():
            raise LayoutError("no such file")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise LayoutError(f"unreadable: {error}") from error

        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{len(tops)} top cells, expected one")
        self.top = tops[0]
        self.top.flatten(True)
        if self.top.bbox().empty():
            raise LayoutError(f"top cell {self.top.name} has no shapes")

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.top.shapes(index)).merged()

    def dbu(self, um):
        return round(um / self.layout.dbu)

    def result(self, violations, note=""):
        """Violation count and a line giving the centres of the first few in um."""
        count = violations.count()
        text = f"{count} violation{'' if count == 1 else 's'}"
        boxes = sorted(polygon.bbox() for polygon in violations.each())[:SHOWN]
        if boxes:
            text += " at " + " ".join(
                f"({box.center().x * self.layout.dbu:.3f}, {box.center().y * self.layout.dbu:.3f})"
                for box in boxes)
        if note:
            text += f" ({note})"
        return count, text


def disc(radius):
    """A 144-gon inscribed in a circle, at most 5 nm short of a 20 um radius."""
    corners = 144
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / corners)),
                                round(radius * math.sin(2 * math.pi * k / corners)))
                       for k in range(corners)])


def n_plus_and_ties(cell):
    """N+ area outside a well and the substrate ties, derived as in ihp-sg13g2.drc.

    There, pwell is the layout extent less PWell.block, NWell and the DigiSub
    outline, nactiv is Activ less pSD and nSD.block, and LU.b applies to nactiv
    in pwell (nact_fet) with p+ Activ in pwell (ptap) as the ties.
    """
    digisub = cell.region(DIGISUB)
    pwell = (db.Region(cell.top.bbox()) - cell.region(PWELL_BLOCK) - cell.region(NWELL)
             - (digisub - digisub.sized(-1)))
    activ = cell.region(ACTIV)
    psd = cell.region(PSD)
    n_plus = (activ - psd - cell.region(NSD_BLOCK)) & pwell
    ties = activ & psd & pwell
    return n_plus, ties


def lu_b(cell):
    """LU.b (feol/7_2_latchup.drc): every part of the N+ area lies within 20 um of a tie."""
    n_plus, ties = n_plus_and_ties(cell)
    if n_plus.is_empty():
        return 0, "no N+ area"

    # We grow the ties by a disc rather than sizing them, because sizing keeps
    # the square corners of a box and would reach 28 um along the diagonals.
    reach = ties.minkowski_sum(disc(cell.dbu(TIE_REACH))).merged()
    return cell.result(n_plus - reach, f"{n_plus.count()} N+ areas, {ties.count()} ties")


def wide_metal_spacing(cell, metal, space, width, run):
    """Gaps under `space` beside a line wider than `width` over a run above `run`."""
    half = cell.dbu(width / 2)
    wide = metal.sized(-half).sized(half)

    # Shielding must stay off. The wide copy of a line lies on the line itself and
    # would shield every gap between two wide lines, which then pass unseen.
    pairs = metal.separation_check(wide, cell.dbu(space), metrics=db.Metrics.Projection,
                                   min_projection=cell.dbu(run) + 1, shielded=False)

    # Two wide lines report their gap once from each side, so we merge the gaps.
    return pairs.polygons().merged()


def wide_metal(cell, name, layer, rule):
    """Wide-metal spacing (beol/5_16_metal1.drc, 5_17_metaln.drc and 5_25_topmetal2.drc)."""
    metal = cell.region(layer)
    if metal.is_empty():
        return 0, f"no {name}"
    return cell.result(wide_metal_spacing(cell, metal, **rule))


def check(path):
    """Prints a line for each rule and returns the violation count, or 1 for an unusable file."""
    try:
        cell = Cell(path)
    except LayoutError as error:
        print(f"{path}: {error}")
        return 1

    results = [("LU.b", lu_b(cell))]
    results += [(rule, wide_metal(cell, name, layer, values))
                for rule, name, layer, values in WIDE_METAL_RULES]
    for rule, (count, text) in results:
        print(f"{path} {rule}: {text}")
    return sum(count for _, (count, _) in results)


def main(paths):
    if not paths:
        print("usage: python3 -m batchopexg.layout_rules CELL.gds ...")
        return 2
    failed = [path for path in paths if check(path)]
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
