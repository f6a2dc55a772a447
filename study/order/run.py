import re
import sys
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

import klayout.db as db

from finedelay import kit, layers, lef, netlist, order, rules
from finedelay import recipe as recipes
from finedelay import template as row_template
from finedelay.assemble import MAX_EXTRA_SITES, end_margin, least_sites
from finedelay.errors import FinedelayError

ROOT = Path(__file__).resolve().parents[2]
COMMAND = ".venv/bin/python study/order/run.py"
REPORT = ROOT / "reports" / "order.md"
CDL = "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
KIT_CELLS = ("sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_nand2_1", "sg13g2_nor2_1",
             "sg13g2_a21oi_1", "sg13g2_dlygate4sd3_1", "sg13g2_inv_2", "sg13g2_nand2_2")
BRUTE_FORCE_TRANSISTORS = 10

# ---------------------------------------------------------------- CDL ADAPTER

def cdl_cards(text, origin):
    """(line, words) of each card, '+' lines joined, '*' lines and '$' comments dropped."""
    cards = []
    for number, raw in enumerate(text.splitlines(), start=1):
        body = raw.strip()
        if not body or body.startswith("*"):
            continue
        # Cut at a '$' only where it starts a word, since a CDL net name may hold one
        body = re.split(r"(?:^|\s)\$", body, maxsplit=1)[0]
        body = re.sub(r"\s*=\s*", "=", body).strip()
        if body.startswith("+"):
            if not cards:
                raise FinedelayError(f"{origin}:{number}: '+' line with no card before it")
            cards[-1][1].extend(body[1:].split())
        elif body:
            cards.append((number, body.split()))
    return cards


def subckt_cards(text, cell, origin):
    """The cards of one subckt, its .SUBCKT card first and its .ENDS card last."""
    cards = cdl_cards(text, origin)
    heads = [k for k, (_, words) in enumerate(cards) if words[0].lower() == ".subckt"]
    named = [k for k in heads if len(cards[k][1]) > 1 and cards[k][1][1].lower() == cell.lower()]
    if not named:
        raise FinedelayError(f"{origin}: no subckt {cell} among its {len(heads)} subckts")
    if len(named) > 1:
        raise FinedelayError(f"{origin}: subckt {cell} is defined {len(named)} times")
    block = [cards[named[0]]]
    for number, words in cards[named[0] + 1:]:
        keyword = words[0].lower()
        if keyword == ".subckt":
            break
        block.append((number, words))
        if keyword == ".ends":
            return block
    raise FinedelayError(f"{origin}:{block[0][0]}: subckt {cell} has no .ENDS")


def device_line(number, words, cell, origin):
    """One CDL M card as the finedelay reader takes it."""
    name = words[0]
    where = f"{origin}:{number}: {cell}: {name}"
    if name[0].lower() != "m":
        raise FinedelayError(f"{where}: not an M card (only MOS devices are ordered)")

    # Nodes and model, then parameters
    positional, params = [], {}
    for word in words[1:]:
        if "=" not in word:
            if params:
                raise FinedelayError(f"{where}: '{word}' after the parameters is not name=value")
            positional.append(word)
            continue
        key, value = word.split("=", 1)
        key = key.lower()
        if not key or not value or "=" in value:
            raise FinedelayError(f"{where}: garbled parameter '{word}'")
        if key in params:
            raise FinedelayError(f"{where}: parameter {key} given twice")
        params[key] = value
    if len(positional) != 5:
        raise FinedelayError(f"{where}: {len(positional)} words before the parameters, "
                             "wanted drain gate source bulk model")

    # Kept parameters only
    unknown = sorted(set(params) - set(netlist.KEPT))
    if unknown:
        raise FinedelayError(f"{where}: parameter {unknown[0]} is not one of {', '.join(netlist.KEPT)}")
    for key in ("w", "l"):
        if key not in params:
            raise FinedelayError(f"{where}: no {key}=")
    nodes, model = positional[:4], positional[4].lower()
    values = [f"{key}={params[key]}" for key in netlist.KEPT if key in params]
    return " ".join([name, *nodes, model, *values])


def convert(text, cell, origin):
    """The text of one CDL subckt in the reader's form."""
    block = subckt_cards(text, cell, origin)
    (first, head), body = block[0], block[1:-1]
    ports = head[2:]
    for port in ports:
        if "=" in port:
            raise FinedelayError(f"{origin}:{first}: subckt {cell} has a parameter '{port}'")
    # Pad with blank lines so that the reader's line numbers are the CDL's
    lines = [""] * (first - 1) + [f".subckt {head[1]} {' '.join(ports)}"]
    for number, words in body:
        lines += [""] * (number - len(lines) - 1)
        lines.append(device_line(number, words, cell, origin))
    lines.append(f".ends {head[1]}")
    return "\n".join(lines) + "\n"


def read_cell(path, cell):
    """One kit cell's subckt, read from a CDL file."""
    path = Path(path)
    text = netlist.source_text(path, "CDL")
    return netlist.read_text(convert(text, cell, str(path)), str(path))


# ---------------------------------------------------------------- WIDTHS

def lef_sites(lef_path, cell, site):
    """A macro's LEF width in sites. A width off the site grid fails."""
    width, _ = lef.macro_size(lef_path, cell)
    count = Decimal(repr(width)) / Decimal(str(site))
    if count != count.to_integral_value():
        raise FinedelayError(f"{lef_path}: MACRO {cell} width {width} um is not whole "
                             f"{site} um sites")
    return int(count)


def kit_activ(layout, cell, bands):
    """(NMOS length, PMOS length, islands in a row) of a kit cell's Activ, in um."""
    found = layout.cell(cell)
    if found is None:
        raise FinedelayError(f"kit GDS: no cell {cell}")
    activ = db.Region(found.begin_shapes_rec(layout.layer(*layers.gds("Activ")))).merged()

    # Rows by template band
    rows = []
    for kind, (low, high) in (("NMOS", bands.nmos_y), ("PMOS", bands.pmos_y)):
        band = db.Box(found.bbox().left, round(low / layout.dbu), found.bbox().right,
                      round(high / layout.dbu))
        boxes = [polygon.bbox() for polygon in activ.each() if polygon.bbox().overlaps(band)]
        if not boxes:
            raise FinedelayError(f"kit GDS: {cell} has no Activ in its {kind} band")
        span = max(box.right for box in boxes) - min(box.left for box in boxes)
        rows.append((round(span * layout.dbu, 3), len(boxes)))
    return rows[0][0], rows[1][0], max(rows[0][1], rows[1][1])


# ---------------------------------------------------------------- ORDERING

@dataclass
class Result:
    cell: str
    transistors: int
    refused: str = ""
    ordering: object = None
    proof: object = None
    sites: int = 0
    drawn_sites: int = 0
    activ: tuple = None

    @property
    def agrees(self):
        return self.proof is not None and abs(self.proof.length - self.ordering.length) < 1e-9


def study(subckt, supplies, template):
    """CP-SAT order, brute-force proof where small enough, and sites by rule."""
    result = Result(subckt.name, len(subckt.devices))
    # Catch only the grouping refusals. A solve that fails stops the run.
    try:
        order.Problem(subckt, supplies)
    except FinedelayError as error:
        result.refused = str(error)
        return result
    result.ordering = order.solve(subckt, supplies)
    if result.transistors <= BRUTE_FORCE_TRANSISTORS:
        result.proof = order.brute_force(subckt, supplies)
    result.sites = least_sites(result.ordering.length, template)
    return result


def kit_results(site, template):
    cdl = kit.path(CDL)
    stdcell_lef = kit.path(kit.STDCELL_LEF)

    # Kit layout
    layout = db.Layout()
    layout.read(str(kit.path(kit.STDCELL_GDS)))

    results = []
    for cell in KIT_CELLS:
        result = study(read_cell(cdl, cell), ("VSS", "VDD"), template)
        result.drawn_sites = lef_sites(stdcell_lef, cell, site)
        result.activ = kit_activ(layout, cell, template.bands)
        results.append(result)
    return results


def own_results(site, template):
    results = []
    for path in sorted((ROOT / "cells").glob("fd_*.spice")):
        recipe = recipes.read(path.with_suffix(".toml"))
        supplies = (recipe.supply("ground"), recipe.supply("power"))
        result = study(netlist.expect_cell(path, path.stem), supplies, template)
        result.drawn_sites = lef_sites(ROOT / "lef" / f"{path.stem}.lef", path.stem, site)
        results.append(result)
    if not results:
        raise FinedelayError(f"no cells/fd_*.spice under {ROOT}")
    return results


# ---------------------------------------------------------------- REPORT

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(value) for value in row) + " |" for row in rows]
    return "\n".join(lines)


def names(results):
    return ", ".join(f"`{r.cell}`" for r in results) or "none"


def render(kit_cells, own_cells, site, margin):
    ordered_kit = [r for r in kit_cells if r.ordering]
    refused = [r for r in kit_cells + own_cells if r.refused]
    ordered = [r for r in kit_cells + own_cells if r.ordering]
    proved = [r for r in ordered if r.proof]
    unproved = [r for r in ordered if not r.proof]

    # Kit cell widths
    kit_rows = []
    for r in ordered_kit:
        nmos, pmos, islands = r.activ
        end_space = round(r.drawn_sites * float(site) - max(nmos, pmos), 3)
        kit_rows.append((f"`{r.cell}`", r.transistors, f"{r.ordering.length:.2f}",
                         r.ordering.breaks, r.sites, r.drawn_sites, f"{nmos:.3f} / {pmos:.3f}",
                         islands, f"{end_space:.3f}"))
    own_rows = [(f"`{r.cell}`", r.transistors, f"{r.ordering.length:.2f}", r.ordering.breaks,
                 r.sites, r.drawn_sites) for r in own_cells if r.ordering]

    # Solver effort
    effort_rows = []
    for r in ordered:
        stats = r.ordering.stats
        proof = r.proof.stats if r.proof else None
        effort_rows.append((
            f"`{r.cell}`", len(r.ordering.columns), stats["branches"], stats["conflicts"],
            f"{stats['deterministic_time']:.3g}", f"{stats['seconds']:.3g}",
            proof["orders"] if proof else "not run", f"{proof['seconds']:.3g}" if proof else "",
            ("yes" if r.agrees else "**no**") if proof else ""))
    refused_rows = [(f"`{r.cell}`", r.transistors, r.drawn_sites or "", r.refused)
                    for r in refused]

    # Findings
    same = [r for r in ordered_kit if r.sites == r.drawn_sites]
    fewer = [r for r in ordered_kit if r.sites < r.drawn_sites]
    more = [r for r in ordered_kit if r.sites > r.drawn_sites]
    as_long = [r for r in ordered_kit if abs(r.ordering.length - max(r.activ[:2])) < 1e-9]
    shorter = [r for r in ordered_kit if r.ordering.length < max(r.activ[:2]) - 1e-9]
    longer = [r for r in ordered_kit if r.ordering.length > max(r.activ[:2]) + 1e-9]
    islands_differ = [r for r in ordered_kit if r.ordering.breaks + 1 != r.activ[2]]
    own_same = [r for r in own_cells if r.ordering and r.sites == r.drawn_sites]
    own_differ = [r for r in own_cells if r.ordering and r.sites != r.drawn_sites]
    disagree = [r for r in proved if not r.agrees]
    busiest = max(ordered, key=lambda r: r.ordering.stats["deterministic_time"])
    share = busiest.ordering.stats["deterministic_time"] / order.DETERMINISTIC_LIMIT
    slower = [r for r in proved if r.proof.stats["seconds"] >= r.ordering.stats["seconds"]]
    tight = [r for r in ordered_kit
             if r.drawn_sites * float(site) - max(r.activ[:2]) <= 2 * margin + 1e-9]

    # Note text
    out = [f"<!-- Generated by {COMMAND}; do not edit. -->",
           "# Transistor order beside the kit's small cells", ""]
    out += [
        "We draw a cell as one string of columns, an `sg13_lv_nmos` over an `sg13_lv_pmos` "
        "on one gate net and L. `order.solve` chooses the column order and the source and "
        "drain flips by CP-SAT for the least Activ length, and `order.brute_force` checks it "
        "on small cells. This note sets that length beside the width the kit draws for a few "
        "of its own small cells, and beside our cells as they were last drawn.", "",
        "## What we compared", "",
        "- The kit cells' schematics are read from the kit's CDL, "
        f"`$PDK_ROOT/ihp-sg13g2/{CDL}`. The study converts each subckt, card by card, to "
        "the text our SPICE reader takes, keeping W, L, ng and m. Our cells are read from "
        "`cells/fd_*.spice`.",
        "- The length is CP-SAT's, in um, from one end of the string to the other. A break "
        "is a diffusion break between two columns.",
        f"- Brute force runs on cells of up to {BRUTE_FORCE_TRANSISTORS} transistors and "
        "gives its own least length.",
        f"- Sites by rule follow the assembler. We add an end margin of {margin:g} um at "
        f"each end of the length and round up to whole {site} um CoreSite sites. The end "
        "margin is the larger of half of Act.b and what pSD.c asks beyond the pSD that the "
        "cell draws past its edge.",
        "- Kit sites are the SIZE width of each macro in the kit's standard-cell LEF. From "
        "the kit's GDS we take the Activ length of each row, the most Activ islands in a "
        "row, and the end space, which is the cell width less the longer row's Activ.",
        "- Our cells' drawn sites are the SIZE width in `lef/`.",
        "- CP-SAT runs with one worker and a fixed seed, limited by deterministic time, never "
        "by seconds. Its branch and conflict counts and its deterministic time repeat from "
        "run to run. The seconds are wall-clock time of this one run and do not.", ""]

    out += ["## Results", "", "Kit cells:", "",
            table(("cell", "transistors", "length um", "breaks", "sites by rule", "kit sites",
                   "kit Activ NMOS / PMOS um", "kit islands", "kit end space um"), kit_rows),
            "", "Our cells:", "",
            table(("cell", "transistors", "length um", "breaks", "sites by rule",
                   "sites in lef/"), own_rows),
            "", "Solver effort:", "",
            table(("cell", "columns", "branches", "conflicts", "deterministic time",
                   "CP-SAT s", "brute-force orders", "brute-force s", "lengths agree"),
                  effort_rows), ""]

    out += ["## What the numbers show", ""]
    out += [f"- Sites by rule equal the kit's for {names(same)}.",
            f"- Fewer sites than the kit's: {names(fewer)}. More: {names(more)}.",
            f"- Our length equals the kit's longer Activ row for {names(as_long)}. Shorter "
            f"than the kit's: {names(shorter)}. Longer: {names(longer)}.",
            "- Our breaks match the kit's Activ islands for every kit cell." if not islands_differ
            else f"- Our breaks and the kit's Activ islands differ for {names(islands_differ)}.",
            f"- Sites by rule equal our committed LEF for {names(own_same)}."
            + (f" They differ for {names(own_differ)}." if own_differ else ""),
            "- CP-SAT and brute force give the same length on every cell brute force ran on."
            if not disagree else
            f"- CP-SAT and brute force give different lengths on {names(disagree)}.",
            f"- Every solve proved its optimum. The most work, `{busiest.cell}`'s, used "
            f"{share:.1%} of CP-SAT's deterministic-time limit.",
            "- Brute force took less time than CP-SAT on every cell it ran on." if not slower
            else f"- Brute force took as long as CP-SAT or longer on {names(slower)}.",
            "- The kit's end space is wider than our two end margins in every kit cell."
            if not tight else
            f"- The kit's end space is no wider than our two end margins in {names(tight)}.",
            ""]
    out += [
        "Our length is the string model only. It counts gates, contacted and uncontacted "
        "joints and breaks at the pitches our primitives draw, with one pitch for both rows "
        "of a column. It has no cost for pins, Metal1 tracks or gate contacts, so sites by "
        "rule are the least the assembler can give. The assembler adds up to "
        f"{MAX_EXTRA_SITES} sites when the pin tracks do not fit.", "",
        "The kit leaves more end space than our two margins in every kit cell of the "
        "table, and a kit cell takes a site more than our rule where that space no longer "
        "fits in the rounding to whole sites. A kit cell may also draw its two rows at "
        "different lengths, as `sg13g2_nor2_1` does, where our string keeps one pitch for "
        "both rows of a column. Where the kit's Activ is longer than our string, the kit "
        "spaces its gates or its ends wider than our primitives do. We did not look into "
        "the reason cell by cell.", "",
        "Our cells' LEF is drawn in CP-SAT's order by the assembler, and its width would "
        "include any site added for the tracks.", ""]

    out += ["## Cells not ordered", "",
            "The kit draws its stronger cells with ng > 1 devices. `order.py` orders ng = 1, "
            "m = 1 devices only, and each device needs a partner of the other type on the "
            "same gate net and L. Cells it refuses keep its one-line reason:", "",
            table(("cell", "transistors", "kit sites", "reason"), refused_rows)
            if refused_rows else "None.", ""]

    out += ["## Not run", "",
            f"- Brute force on {names(unproved)}, over {BRUTE_FORCE_TRANSISTORS} "
            "transistors." if unproved else "- Brute force ran on every ordered cell.",
            "- No layout was drawn. The study does not run the assembler, the track planner, "
            "DRC or LVS, so sites by rule carry no pin access.",
            "- The kit's GDS is read for the kit cells only. Our cells' Activ is not measured.",
            "- Other kit cells. The refused cells were not tried with their devices split "
            "into single-gate columns.",
            ""]
    return "\n".join(out)


def main():
    try:
        site = lef.core_site_um()[0]
        template = row_template.load()
        kit_cells = kit_results(site, template)
        own_cells = own_results(site, template)
        text = render(kit_cells, own_cells, site, end_margin(template))
    except FinedelayError as error:
        print(f"order study: {error}", file=sys.stderr)
        return 1
    REPORT.write_text(text)
    print(f"wrote {REPORT.relative_to(ROOT)}")
    disagree = [r.cell for r in kit_cells + own_cells if r.proof and not r.agrees]
    if disagree:
        print(f"order study: CP-SAT and brute force lengths differ on {', '.join(disagree)}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
