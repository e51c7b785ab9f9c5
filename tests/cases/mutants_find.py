# KLayout: where to damage each cell for the mutation suite (checks/mutants.tcl).
# Reads the cells' GDS, finds the spot for each requested mutant and writes a plan of
# Magic edits (tests/cases/mutants_make.tcl applies them, so that every damaged copy is
# written by Magic as the library's own GDS is, ports in their order).  Nothing is edited
# here.
#   klayout -b -r mutants_find.py -rd jobs=FILE -rd plan=FILE -rd li_space=0.17 -rd m1_space=0.14 -rd cut_gap=0.10
# jobs: one line per mutant, "<name> <class> <cell> <gds> <param>":
#   space      gds = the cell between taps (bt__<cell>), param = li1|met1: the closest
#              facing pair of shapes of that layer inside the cell (a parallel run of at
#              least 0.2 um) is narrowed to cut_gap, below its spacing rule
#   nocontact  param = a pin: the poly contact joining the pin's li1 to its gate, which
#              must be the only one, is removed (li1 and poly stay)
#   innercut   param = li1: an li1 wire that carries no label and joins a gate contact to
#              diffusion contacts is cut by a strip between them;
#              param = mcon:<x>,<y>: the mcon at that point is removed (li1 and met1 stay)
# plan: one Tcl list per line {name class cell gds ops why}, ops a list of
#   {erase|paint <magic-type> x0 y0 x1 y1} in um; or {name class cell gds {} {} error}.
import klayout.db as db

LAYER = {"li1": (67, 20), "met1": (68, 20), "poly": (66, 20), "licon": (66, 44),
         "mcon": (67, 44), "diff": (65, 20), "li1_label": (67, 5), "met1_label": (68, 5)}
MAGIC = {"li1": "locali", "met1": "metal1"}
space_rule = {"li1": float(globals()["li_space"]), "met1": float(globals()["m1_space"])}
cut_gap = float(globals()["cut_gap"])
MIN_RUN = 0.2


def um(v, dbu):
    return "%.3f" % (v * dbu)


def region(ly, top, key):
    i = ly.find_layer(*LAYER[key])
    return db.Region(top.begin_shapes_rec(i)) if i is not None else db.Region()


def labels(ly, top):
    out = []
    for key in ("li1_label", "met1_label"):
        i = ly.find_layer(*LAYER[key])
        if i is None:
            continue
        it = top.begin_shapes_rec(i)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                p = it.trans() * s.text_pos
                out.append((s.text_string, key.split("_")[0], p))
            it.next()
    return out


def box_ops(verb, types, b, dbu):
    return [[verb, t, um(b.left, dbu), um(b.bottom, dbu), um(b.right, dbu), um(b.top, dbu)] for t in types]


def space(ly, top, cell, layer):
    dbu = ly.dbu
    inst = [i for i in top.each_inst() if i.cell.name == cell]
    if not inst:
        raise RuntimeError("no instance of %s in %s" % (cell, top.name))
    inside = inst[0].bbox().enlarged(-round(0.05 / dbu), -round(0.05 / dbu))
    shapes = region(ly, top, layer).merged()
    pairs = shapes.isolated_check(round(1.0 / dbu), False, db.Metrics.Projection)
    best = None
    for ep in pairs.each():
        e1, e2 = ep.first, ep.second
        bb = ep.bbox()
        if not inside.contains(bb.p1) or not inside.contains(bb.p2):
            continue
        vertical = e1.dx() == 0 and e2.dx() == 0
        horizontal = e1.dy() == 0 and e2.dy() == 0
        if not (vertical or horizontal):
            continue
        gap = bb.width() if vertical else bb.height()
        run = bb.height() if vertical else bb.width()
        if run * dbu < MIN_RUN - 1e-9 or gap == 0:
            continue
        key = (gap, -run, bb.left, bb.bottom)
        if best is None or key < best[0]:
            best = (key, bb, vertical, gap)
    if best is None:
        raise RuntimeError("no facing %s pair inside %s" % (layer, cell))
    _, bb, vertical, gap = best
    grow = gap - round(cut_gap / dbu)
    if grow <= 0:
        raise RuntimeError("closest %s gap in %s is already below the cut" % (layer, cell))
    # fill from the lower/left shape towards the other, leaving cut_gap
    if vertical:
        fill = db.Box(bb.left, bb.bottom, bb.left + grow, bb.top)
    else:
        fill = db.Box(bb.left, bb.bottom, bb.right, bb.bottom + grow)
    why = "%s gap %.3f um narrowed to %.3f um (rule %.2f) at %s,%s" % (
        layer, gap * dbu, cut_gap, space_rule[layer], um(fill.center().x, dbu), um(fill.center().y, dbu))
    return box_ops("paint", [MAGIC[layer]], fill, dbu), why


def nocontact(ly, top, cell, pin):
    dbu = ly.dbu
    li = region(ly, top, "li1").merged()
    hits = [p for (t, lay, p) in labels(ly, top) if t == pin and lay == "li1"]
    if not hits:
        raise RuntimeError("no li1 label %s in %s" % (pin, cell))
    p = hits[0]
    wire = li.interacting(db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1)))
    cuts = (region(ly, top, "licon") & region(ly, top, "poly")).interacting(wire)
    if cuts.count() != 1:
        raise RuntimeError("pin %s of %s has %d poly contacts, not one" % (pin, cell, cuts.count()))
    b = list(cuts.each())[0].bbox()
    ops = box_ops("erase", ["polycont"], b, dbu) + box_ops("paint", ["poly", "locali"], b, dbu)
    return ops, "the only poly contact of pin %s removed at %s,%s" % (pin, um(b.center().x, dbu), um(b.center().y, dbu))


def innercut(ly, top, cell, param):
    dbu = ly.dbu
    if param.startswith("mcon:"):
        x, y = (round(float(v) / dbu) for v in param[5:].split(","))
        cut = region(ly, top, "mcon").interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
        if cut.count() != 1:
            raise RuntimeError("no single mcon at %s in %s" % (param[5:], cell))
        b = list(cut.each())[0].bbox()
        ops = box_ops("erase", ["viali"], b, dbu) + box_ops("paint", ["locali", "metal1"], b, dbu)
        return ops, "mcon at %s,%s removed" % (um(b.center().x, dbu), um(b.center().y, dbu))
    li = region(ly, top, "li1").merged()
    licon = region(ly, top, "licon")
    poly = region(ly, top, "poly")
    gate_cuts = licon & poly
    diff_cuts = licon & region(ly, top, "diff")
    keep_off = (licon + region(ly, top, "mcon")).sized(round(0.03 / dbu))
    named = db.Region()
    for (t, lay, p) in labels(ly, top):
        named += db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
    step = round(0.05 / dbu)
    w = round(0.10 / dbu)
    for poly_ in li.each():
        wire = db.Region(poly_)
        if not wire.interacting(named).is_empty():
            continue
        g = gate_cuts.interacting(wire)
        d = diff_cuts.interacting(wire)
        if g.is_empty() or d.is_empty():
            continue
        bb = wire.bbox()
        # strips across the wire, vertical then horizontal, until one separates every gate
        # contact from every diffusion contact
        cands = [db.Box(x, bb.bottom, x + w, bb.top) for x in range(bb.left, bb.right - w, step)]
        cands += [db.Box(bb.left, y, bb.right, y + w) for y in range(bb.bottom, bb.top - w, step)]
        for s in cands:
            if not (keep_off & db.Region(s)).is_empty():
                continue
            parts = (wire - db.Region(s)).merged()
            ok = True
            for part in parts.each():
                pr = db.Region(part)
                if not g.interacting(pr).is_empty() and not d.interacting(pr).is_empty():
                    ok = False
                    break
            if ok:
                b = (db.Region(s) & wire).bbox()
                return box_ops("erase", ["locali"], b, dbu), "inner li1 node cut at %s,%s (strip %s x %s um)" % (
                    um(b.center().x, dbu), um(b.center().y, dbu), um(b.width(), dbu), um(b.height(), dbu))
    raise RuntimeError("no unlabelled li1 node joining a gate to diffusion in %s" % cell)


def tcl(v):
    if isinstance(v, list):
        return "{" + " ".join(tcl(x) for x in v) + "}"
    s = str(v)
    return "{" + s + "}" if (" " in s or not s) else s


out = []
for line in open(globals()["jobs"]):
    w = line.split()
    if not w:
        continue
    name, cls, cell, gds, param = w[:5]
    ly = db.Layout()
    ly.read(gds)
    top = ly.top_cell()
    try:
        ops, why = {"space": space, "nocontact": nocontact, "innercut": innercut}[cls](ly, top, cell, param)
        out.append(" ".join(tcl(x) for x in [name, cls, cell, gds, ops, why]))
    except RuntimeError as e:
        out.append(" ".join(tcl(x) for x in [name, cls, cell, gds, [], [], str(e)]))
with open(globals()["plan"], "w") as fh:
    fh.write("\n".join(out) + "\n")
