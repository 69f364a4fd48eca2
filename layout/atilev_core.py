# atilev_core layout: MIM array, device rows, buses and spines, drawn with klayout.db
# usage: $PYTHON_EXE layout/atilev_core.py OUT.gds
import sys
import klayout.db as db

# ---- LAYERS ----
L = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "via4": (71, 44), "met5": (72, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "hvtp": (78, 44),
}
LABEL = {"met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
PIN = {"met3": (70, 16), "met4": (71, 16), "met5": (72, 16)}

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("atilev_core")
li_ = {k: ly.layer(*v) for k, v in L.items()}
shapes = {k: db.Region() for k in L}


def g(v):
    """snap to the 5 nm grid, in dbu"""
    return int(round(v * 200.0)) * 5


# mirror axis while a mirrored half is drawn (x -> 2 MX - x), else None
MX = None


def mx(x):
    return x if MX is None else 2 * MX - x


def rect(layer, x0, y0, x1, y1):
    x0, x1 = mx(x0), mx(x1)
    shapes[layer].insert(db.Box(g(min(x0, x1)), g(min(y0, y1)), g(max(x0, x1)), g(max(y0, y1))))


def sq(layer, cx, cy, s):
    rect(layer, cx - s / 2, cy - s / 2, cx + s / 2, cy + s / 2)


# ---- NETS ----
# stubs[net] = list of (region, x, y): region is a row index or "array"
stubs = {}


def stub(net, region, x, y):
    x = mx(x)
    stubs.setdefault(net, []).append((region, x, y))


# ---- DEVICES ----
SD = 0.6           # source/drain strip between gates
VIA_DY = 1.25      # via1 above the diffusion's top
TYPES = {          # well, implant of diff, implant of tap, threshold layer
    "nfet_01v8": (None, "nsdm", "psdm", None),
    "pfet_01v8": ("nwell", "psdm", "nsdm", None),
    "pfet_01v8_lvt": ("nwell", "psdm", "nsdm", "lvtn"),
    "pfet_01v8_hvt": ("nwell", "psdm", "nsdm", "hvtp"),
}


def contacts(cx, y0, y1, net, row, via_y, tap=False):
    """licon/li/mcon column on a diffusion strip y0..y1, met1 up to via1, stub record"""
    h = y1 - y0
    n = max(1, int((h - 0.12 + 0.17) / 0.34 + 1e-9))
    span = n * 0.17 + (n - 1) * 0.17
    ys = y0 + (h - span) / 2
    for i in range(n):
        sq("licon", cx, ys + 0.085 + i * 0.34, 0.17)
    l0, l1 = ys - 0.08, ys + span + 0.08
    if l1 - l0 < 0.33:
        m = (l0 + l1) / 2
        l0, l1 = m - 0.165, m + 0.165
    rect("li", cx - 0.085, l0, cx + 0.085, l1)
    nm = max(1, int((l1 - l0 + 0.19) / 0.36 + 1e-9))
    mspan = nm * 0.17 + (nm - 1) * 0.19
    ms = (l0 + l1) / 2 - mspan / 2
    for i in range(nm):
        sq("mcon", cx, ms + 0.085 + i * 0.36, 0.17)
    rect("met1", cx - 0.13, ms - 0.06, cx + 0.13, via_y + 0.16)
    sq("via1", cx, via_y, 0.15)
    stub(net, row, cx, via_y)


def mos(x, y, typ, nets, w, l, nf, row, tap=True):
    """fingers along x from (x, y); nets = (a, gate, b, body); columns alternate a, b, a, ...
    tap: a body tap on the left; returns the right edge of the diffusion"""
    a, gt, b, body = nets
    well, imp, timp, vt = TYPES[typ]
    xr = x + (nf + 1) * SD + nf * l
    via_y = y + w + VIA_DY
    rect("diff", x, y, xr, y + w)
    rect(imp, x - 0.125, y - 0.125, xr + 0.125, y + w + 0.125)
    for i in range(nf + 1):
        cx = x + SD / 2 + i * (SD + l)
        contacts(cx, y, y + w, a if i % 2 == 0 else b, row, via_y)
    for i in range(nf):
        gx = x + SD + i * (SD + l)
        rect("poly", gx, y - 0.13, gx + l, y + w + 0.8)
    # gate bar and contact
    rect("poly", x - 0.9, y + w + 0.35, xr - SD, y + w + 0.8)
    gcx, gcy = x - 0.715, y + w + 0.575
    sq("licon", gcx, gcy, 0.17)
    sq("npc", gcx, gcy, 0.37)
    rect("li", gcx - 0.165, gcy - 0.165, gcx + 0.165, gcy + 0.165)
    sq("mcon", gcx, gcy, 0.17)
    rect("met1", gcx - 0.13, gcy - 0.145, gcx + 0.13, via_y + 0.16)
    sq("via1", gcx, via_y, 0.15)
    stub(gt, row, gcx, via_y)
    # body taps: on the left, and on the right of a long device
    th = max(w, 0.42)
    taps = [x - 2.0] if tap else []
    if xr - x > 8.0:
        taps.append(xr + 1.4)
    for tx in taps:
        rect("tap", tx, y, tx + 0.6, y + th)
        rect(timp, tx - 0.125, y - 0.125, tx + 0.725, y + th + 0.125)
        contacts(tx + 0.3, y, y + th, body, row, via_y, tap=True)
    xe = max(xr, taps[-1] + 0.6) if taps else xr
    if well:
        wl = x - 2.18 if tap else x - 1.1
        w0, w1 = sorted((mx(wl), mx(xe + 0.18)))
        wells.setdefault((body, row), []).append((w0, y - 0.18, w1, y + th + 0.18))
    if vt:
        rect(vt, x - 0.18, y - 0.18, xr + 0.18, y + w + 0.18)
    return xe


wells = {}

# ---- ARRAY ----
PX = 3.7                     # slot pitch across: capm 1.34 from a neighbour plate
CH = 5.0                     # bottom-plate channel, 10 tracks at 0.5
TRACKS = ["bp_v", "bp_o", "bp_r", "bp5", "bp4", "bp3", "bp2", "bp1", "bp0", "VSS"]
NC, NR = 20, 12              # inner slots
ROWS_V = {0, 3, 4, 7, 8, 11}  # ABBA by rows: VTC rows, the rest DTC
# unit counts: VTC and C_r full units and the size of each one's fractional unit (um)
NV, NRF = 117, 22
FRAC = {"bp_v": 1.07, "bp_o": 1.37, "bp_r": 1.04}
XA = 0.0


def slot_x(c):
    return XA + c * PX + PX / 2


# row centres: pairs (2k, 2k+1) share a channel; plates 1.25 apart between pairs
RG = 2.28 + 1.45   # room for a fractional unit up to 2.2 um
pair_h = 1.14 + 0.5 + CH + 0.5 + 1.14
row_y = {}
y = 0.0
for k in range(NR // 2):
    row_y[2 * k] = y
    row_y[2 * k + 1] = y + pair_h
    y += pair_h + RG
RR = 2.28 + 3.0              # ring rows kept off the top-plate strips
ring_lo = row_y[0] - RR
ring_hi = row_y[NR - 1] + RR


def assign():
    """group of each inner slot: common centroid by point symmetry about the array centre"""
    grp = {}
    cr, cc = (NR - 1) / 2, (NC - 1) / 2

    def half(rows):
        s = [(r, c) for r in rows for c in range(NC)]
        s = [p for p in s if (p[0], p[1]) < (NR - 1 - p[0], NC - 1 - p[1])]
        return sorted(s, key=lambda p: ((p[0] - cr) ** 2 + ((p[1] - cc) * PX / pair_h * 2) ** 2, p))

    def mirror(p):
        return (NR - 1 - p[0], NC - 1 - p[1])

    # VTC: one fraction beside the centre, full units in pairs outward, the rest empty
    hv = half(sorted(ROWS_V))
    grp[hv[0]] = ("bp_v", FRAC["bp_v"])
    grp[mirror(hv[0])] = ("bp_v", 2.0) if NV % 2 else None
    for i, p in enumerate(hv[1:]):
        full = i < NV // 2
        grp[p] = grp[mirror(p)] = ("bp_v", 2.0) if full else None
    # DTC: the two slot pairs nearest the centre take the odd members
    hd = half(sorted(set(range(NR)) - ROWS_V))
    odd = [(("bp0", 2.0), ("bp_r", 2.0) if NRF % 2 else None),
           (("bp_o", FRAC["bp_o"]), ("bp_r", FRAC["bp_r"]))]
    for p, (ga, gb) in zip(hd[:2], odd):
        grp[p], grp[mirror(p)] = ga, gb
    want = {"bp_o": 16, "bp5": 16, "bp4": 8, "bp3": 4, "bp2": 2, "bp1": 1, "bp_r": NRF // 2}
    tot = sum(want.values())
    got = {k: 0 for k in want}
    for i, p in enumerate(hd[2:]):
        if i >= tot:
            grp[p] = grp[mirror(p)] = None
            continue
        k = max(want, key=lambda n: (want[n] * (i + 1) / tot - got[n], want[n]))
        got[k] += 1
        grp[p] = grp[mirror(p)] = (k, 2.0)
    assert got == want, got
    return grp


GRP = assign()
units = {}
for r in range(NR):
    for c in range(NC):
        gsz = GRP[(r, c)]
        if gsz:
            units[gsz[0]] = units.get(gsz[0], 0) + (1 if gsz[1] == 2.0 else 0)


def via3_array(cx, cy, s):
    n = min(4, max(1, int((s - 0.28 + 0.2) / 0.4 + 1e-9)))
    span = n * 0.2 + (n - 1) * 0.2
    for i in range(n):
        for j in range(n):
            sq("via3", cx - span / 2 + 0.1 + i * 0.4, cy - span / 2 + 0.1 + j * 0.4, 0.2)


# ---- DTC TOP PLATE'S FIXED CAPACITANCE ----
# what the DTC top plate sees besides its MIM is held to the VTC's share per Cu on the bits, and
# put on bp_o (always switched) where it would stay at VSS (doc/notes/core-levels-mim-corner.md)
JFRAC = 0.8          # share of the joiner's shield on the bits
JSM = 1.0            # the shield's margin beyond the joiner
DH, DW, XDR = 32.0, 10.0, 88.5   # the ramp-node balance plate: height, width, left edge


def ring_net(r, c):
    """the end dummies' net: VSS beside the VTC's rows, bp_o beside the DTC's,
    two on bits 1 and 0 for their share"""
    if r in ROWS_V:
        return "VSS"
    return {(1, NC + 1): "bp1", (2, NC + 1): "bp0"}.get((r, c), "bp_o")


def unit(cx, cy, s, net, up, region, cap=True):
    """one MIM unit: capm s x s, plate, vias to met4, tab, met2 strip across the channel
    cap: False draws the plate alone"""
    h = s / 2
    rect("met3", cx - h - 0.14, cy - h - 0.14, cx + h + 0.14, cy + h + 0.14)
    if cap:
        rect("capm", cx - h, cy - h, cx + h, cy + h)
        via3_array(cx, cy, s)
    d = 1 if up else -1
    sx = cx + d * 0.4
    ty0 = cy + d * 1.39                       # tab via, the same for every unit
    rect("met3", sx - 0.2, cy + d * (h + 0.04), sx + 0.2, cy + d * 1.64)
    sq("via2", sx, ty0, 0.2)
    ty1 = cy + d * (1.39 + CH + 0.5)          # the strip ends level with the other row's tab
    rect("met2", sx - 0.15, min(ty0, ty1) - 0.185, sx + 0.15, max(ty0, ty1) + 0.185)
    # shield under the top-plate strip in the gap to the next slot, on this unit's own plate net
    rect("met2", cx + 0.25, cy - d * 1.2, cx + PX - 1.25, cy + d * 0.95)
    rect("met2", sx - 0.15, min(cy - d * 0.95, ty0), sx + 0.15, max(cy + d * 0.95, ty0))
    lo = cy + 1.64 if up else cy - 1.64 - CH
    ty = lo + 0.25 + TRACKS.index(net) * 0.5
    sq("via1", sx, ty, 0.15)
    stub(net, ("track", region, ty), sx, ty)


x_left = slot_x(0) - PX / 2
x_right = slot_x(NC + 1) + PX / 2
# joiners: met5 down the array's sides into the first row's channel; the DTC's wide, over its shield
JWD = 6.0
JL, JR = x_left - 0.8 - 0.4 - JWD / 2, x_right + 2.0
for r in range(NR):
    cy = row_y[r]
    up = r % 2 == 0
    pr = r // 2
    for c in range(NC):
        gsz = GRP[(r, c)]
        if gsz:
            unit(slot_x(c + 1), cy, gsz[1], gsz[0], up, pr)
        elif r not in ROWS_V:
            # an empty DTC slot: a bp_o plate under the strip
            unit(slot_x(c + 1), cy, 2.0, "bp_o", up, pr, cap=False)
    # top-plate strip across the inner slots
    sx0, sx1 = slot_x(1) - 2.05, slot_x(NC) + 2.05
    rect("met4", sx0, cy - 0.8, sx1, cy + 0.8)
    # ring-column dummies, top plate shorted to the plate
    for c, side in ((0, -1), (NC + 1, 1)):
        cx = slot_x(c)
        unit(cx, cy, 2.0, ring_net(r, c), up, pr)
        ex = cx + side * 2.0
        rect("met3", min(cx + side * 1.14, ex), cy - 1.14, max(cx + side * 1.14, ex), cy + 1.14)
        sq("via3", cx + side * 1.54, cy, 0.2)
        rect("met4", min(cx - side * 0.8, cx + side * 1.71), cy - 0.8, max(cx - side * 0.8, cx + side * 1.71), cy + 0.8)
    # hop to met5 at the converter's side
    if r in ROWS_V:
        vx = sx1 - 0.59
        jx = x_right + 2.0
    else:
        vx = sx0 + 0.59
        jx = JL
    sq("via4", vx, cy, 0.8)
    rect("met5", min(vx, jx) - 0.71, cy - 0.8, max(vx, jx) + 0.71, cy + 0.8)

# ring rows: one plate strip each, all VSS, top plates shorted through vias in the gaps
for cy in (ring_lo, ring_hi):
    rect("met3", slot_x(0) - 1.14, cy - 1.14, slot_x(NC + 1) + 1.14, cy + 1.14)
    rect("met4", slot_x(0) - 0.8, cy - 0.8, slot_x(NC + 1) + 0.8, cy + 0.8)
    for c in range(NC + 2):
        cx = slot_x(c)
        rect("capm", cx - 1.0, cy - 1.0, cx + 1.0, cy + 1.0)
        via3_array(cx, cy, 2.0)
        if c <= NC:
            sq("via3", cx + PX / 2, cy, 0.2)
    stub("VSS", ("ring", cy), slot_x(0) - 1.14, cy)


# ---- ROWS ----
# (name, type, (a, gate, b, body), w, l, nf)
N, P, PL, PH = "nfet_01v8", "pfet_01v8", "pfet_01v8_lvt", "pfet_01v8_hvt"


def comp(p, inp, out):
    """atilev_comp's devices; p prefixes inner nets; the load mirror beside the pair, o1 short"""
    t = lambda n: p + n
    return [
        ("T1", N, (t("t1"), "NBC", "VSS", "VSS"), 2, 8, 2),
        ("T2", N, (t("t2"), "CHG", t("t1"), "VSS"), 2, 0.15, 1),
        ("T3", N, (t("tail"), "NC", t("t2"), "VSS"), 2, 1, 2),
        ("M2B", N, ("VDD", "VREF", t("tail"), "VSS"), 1, 2, 1),
        ("EN2", P, (t("d1"), "CHG", "VDD", "VDD"), 0.42, 0.15, 1),
        ("M3", PL, (t("d1"), t("d1"), "VDD", "VDD"), 1.2, 8, 1),
        ("M4", PL, ("VDD", t("d1"), t("o1"), "VDD"), 2.4, 8, 1),
        ("M1a", N, (t("d1"), inp, t("tail"), "VSS"), 4, 2.5, 1),
        ("M2a", N, (t("o1"), "VREF", t("tail"), "VSS"), 4, 2.5, 1),
        ("M2b", N, (t("o1"), "VREF", t("tail"), "VSS"), 4, 2.5, 1),
        ("M1b", N, (t("d1"), inp, t("tail"), "VSS"), 4, 2.5, 1),
        ("M5", PL, (t("o2"), t("o1"), "VDD", "VDD"), 0.42, 1.75, 1),
        ("EN4", N, (t("o1"), "NBC", t("r1"), "VSS"), 0.42, 8, 1),
        ("EN3", N, (t("r1"), "CHGB", "VSS", "VSS"), 0.42, 0.15, 1),
        ("EN1", P, (t("o2"), "CHG", "VDD", "VDD"), 0.42, 0.15, 1),
        ("M6", P, (out, t("o2"), "VDD", "VDD"), 0.84, 0.15, 1),
        ("S3", N, (t("o2"), "NC", t("s2"), "VSS"), 2, 1, 2),
        ("M7", N, (out, t("o2"), "VSS", "VSS"), 0.42, 0.15, 1),
        ("S2", N, (t("s2"), "CHG", t("s1"), "VSS"), 2, 0.15, 1),
        ("S1", N, (t("s1"), "NBC", "VSS", "VSS"), 2, 8, 2),
    ]


def and2(p, a, b, x):
    """sky130_fd_sc_hd__and2_1's devices"""
    n1, n2 = p + "n1", p + "n2"
    return [
        ("A1", PH, ("VDD", a, n1, "VDD"), 0.42, 0.15, 1),
        ("A3", PH, (n1, b, "VDD", "VDD"), 0.42, 0.15, 1),
        ("A5", PH, ("VDD", n1, x, "VDD"), 1.0, 0.15, 1),
        ("A0", N, ("VSS", n1, x, "VSS"), 0.65, 0.15, 1),
        ("A2", N, (n1, a, n2, "VSS"), 0.42, 0.15, 1),
        ("A4", N, (n2, b, "VSS", "VSS"), 0.42, 0.15, 1),
    ]


def nand2(p, a, b, y):
    """sky130_fd_sc_hd__nand2_1's devices"""
    n = p + "n1"
    return [
        ("N0", PH, (y, a, "VDD", "VDD"), 1.0, 0.15, 1),
        ("N1", PH, ("VDD", b, y, "VDD"), 1.0, 0.15, 1),
        ("N2", N, ("VSS", b, n, "VSS"), 0.65, 0.15, 1),
        ("N3", N, (n, a, y, "VSS"), 0.65, 0.15, 1),
    ]


def chunks(typ, a, gt, b, body, w, l, m, size=16):
    """m unit stubs as single-finger devices of up to size units each"""
    out = []
    while m > 0:
        k = min(size, m)
        out.append(("D", typ, (a, gt, b, body), round(w * k, 3), l, 1))
        m -= k
    return out


ABBA = "VDDVVDDVVDDV"
row0_d = [
    ("SDN", N, ("VSS", "PH_S", "top_d", "VSS"), 0.42, 0.15, 1),
    ("SDP", PL, ("VSS", "PH_SB", "top_d", "VDD"), 0.84, 0.35, 1),
    ("KDN", N, ("top_d", "CHG", "ramp_d", "VSS"), 1, 0.15, 1),
    ("KDP", PL, ("top_d", "CHGB", "ramp_d", "VDD"), 2, 0.35, 1),
    ("RD", N, ("ramp_d", "PH_R", "VSS", "VSS"), 0.42, 0.15, 1),
]
TWINS = (("xcmd_", "xcmv_"), ("xad_", "xav_"), ("ramp_d", "ramp_v"), ("top_d", "top_v"),
         ("cd", "cv"), ("CMP_D", "CMP_V"))


def to_v(devs, first=None):
    """the VTC half: the DTC half's devices on their twin nets (first: a net for the sources)"""
    out = []
    for d in devs:
        a, gt, b, body = d[2]
        if first and d[0] in first:
            a = first[d[0]]
        nets = tuple(twin_v(n) for n in (a, gt, b)) + (body,)
        out.append((d[0], d[1], nets) + tuple(d[3:]))
    return out


def twin_v(n):
    for a, b in TWINS:
        if n.startswith(a):
            return b + n[len(a):]
    return n


row0_v = to_v(row0_d, {"SDN": "VIN", "SDP": "VIN"})
row1_d = comp("xcmd_", "ramp_d", "cd") + and2("xad_", "cd", "chgk", "CMP_D")
row1_v = to_v(row1_d)
# blanking, on the axis between the halves: CHG's rise delayed into chgk
row1_k = [
    ("BKC", N, ("VSS", "yk", "VSS", "VSS"), 4, 4, 1),
    ("BKN", N, ("VSS", "CHG", "yk", "VSS"), 0.42, 12, 1),
    ("BKP", P, ("VDD", "CHG", "yk", "VDD"), 0.42, 0.15, 1),
    ("KI1", PH, ("VDD", "yk", "chgk", "VDD"), 1.0, 0.15, 1),
    ("KI0", N, ("chgk", "yk", "VSS", "VSS"), 0.65, 0.15, 1),
]
row1 = row1_d + row1_k + row1_v
row2 = []
for ch in ABBA:
    s = ch.lower()
    row2.append(("C", PL, ("ramp_" + s, "pcg_" + s, "s" + s, "VDD"), 2.6, 0.5, 1))
for ch in ABBA:
    s = ch.lower()
    row2.append(("X", PL, ("s" + s, "pcgx_" + s, "VSS", "VDD"), 2.6, 0.5, 1))
for s in "vd":
    row2 += [
        ("GP", PL, ("PC", "CHGB", "pcg_" + s, "VDD"), 0.84, 0.35, 1),
        ("GU", P, ("pcg_" + s, "CHG", "VDD", "VDD"), 0.84, 0.15, 1),
        ("HP", P, ("PC", "CHG", "pcgx_" + s, "VDD"), 0.84, 0.15, 1),
        ("HU", P, ("pcgx_" + s, "CHGB", "VDD", "VDD"), 0.84, 0.15, 1),
        ("GN", N, ("PC", "CHG", "pcg_" + s, "VSS"), 0.42, 0.15, 1),
        ("HN", N, ("PC", "CHGB", "pcgx_" + s, "VSS"), 0.42, 0.15, 1),
    ]
row3 = [("PD", P, ("VDD", "VDD", "VDD", "VDD"), 2.6, 13, 1)]
for ch in ABBA:
    row3.append(("P", P, ("s" + ch.lower(), "PB", "VDD", "VDD"), 2.6, 13, 1))
row3.append(("PD", P, ("VDD", "VDD", "VDD", "VDD"), 2.6, 13, 1))
row4 = nand2("xna5_", "CHG", "DB5", "nb5") \
    + nand2("xna4_", "CHG", "DB4", "nb4") \
    + nand2("xna3_", "CHG", "DB3", "nb3") \
    + nand2("xna2_", "CHG", "DB2", "nb2") \
    + nand2("xna1_", "CHG", "DB1", "nb1") \
    + nand2("xna0_", "CHG", "DB0", "nb0")
drv = [("bp_v", "VDD", NV + 1), ("bp_o", "CHGB", 33), ("bp_r", "VDD", NRF + 1)] + \
      [("bp%d" % k, "nb%d" % k, 2 ** k) for k in range(5, -1, -1)]
row5, row6 = [], []
for bp, gin, m in drv:
    row5 += chunks(N, bp, gin, "VSS", "VSS", 0.42, 0.15, m)
    row6 += chunks(PL, bp, gin, "VREF", "VREF", 0.84, 0.35, m)

ROWS = [row0_d + row0_v, row1, row2, row3, row4, row5, row6]

# channel of each row: every net that has a stub in that row
row_nets = []
for devs in ROWS:
    ns = []
    for d in devs:
        for n in (d[2][0], d[2][1], d[2][2], d[2][3]):
            if n not in ns:
                ns.append(n)
    # top plates on the bus nearest the array, alone at the channel's edge
    ns.sort(key=lambda n: n not in ("top_d", "top_v"))
    row_nets.append(ns)

def twin(n):
    """a VTC net's DTC counterpart, so that mirrored halves share a track"""
    for a, b in TWINS:
        if n.startswith(b):
            return a + n[len(b):]
    return n


# tracks of the source rows, mirrored about VDD so that each VTC net's neighbours are its twin's
ORDER = {
    2: ["CHG", "CHGB", "PC", "VSS", None, "pcgx_v", "sv", "pcg_v", "ramp_v", "VDD", "ramp_d", "pcg_d",
        "sd", "pcgx_d"],
    3: ["sv", "VDD", "sd", None, None, "PB"],
    # twin keys; the DTC's top-plate bus between two bp_o shields
    0: ["bp_o shield", "top_d", "bp_o shield 2", "VSS", "PH_S", "PH_SB", "VDD", "CHG", "ramp_d", "CHGB",
        "PH_R", "VIN"],
    # twin keys; "VSS shield" keeps the outputs off o1, o2, s1, s2
    1: ["xcmd_t1", "NBC", "VSS", "xcmd_t2", "CHG", "xcmd_tail", "NC", "VDD", "VREF", "CHGB", "xcmd_r1",
        "yk", "chgk", "xad_n1", "cd", "CMP_D", "xad_n2", "VSS shield", "xcmd_s1", "xcmd_s2", None,
        "ramp_d", None, "xcmd_d1", None, "xcmd_o2", None, "xcmd_o1"],
}
row_idx = []
for r, ns in enumerate(row_nets):
    if r in ORDER:
        tw = (lambda n: twin(n)) if r in (0, 1) else (lambda n: n)
        sh = {"VSS shield", "bp_o shield", "bp_o shield 2"}
        assert set(ORDER[r]) - {None} - sh == {tw(n) for n in ns}, (r, ns)
        row_idx.append({n: ORDER[r].index(tw(n)) for n in ns})
        continue
    keys = []
    for n in ns:
        k = twin(n) if r in (0, 1) else n
        if k not in keys:
            quiet = r == 1 and k in ("xcmd_o1", "xcmd_o2", "xcmd_d1")
            if quiet and keys and keys[-1] is not None:
                keys.append(None)    # the comparators' slow nodes between free tracks
            keys.append(k)
            if (r == 0 and k == "top_d") or quiet:
                keys.append(None)    # a free track after the top plates and the slow nodes
    row_idx.append({n: keys.index(twin(n) if r in (0, 1) else n) for n in ns})

# rows downward from below the array's ring
y_top = ring_lo - 1.14 - 1.5
GAP = 2.8
XC = (x_left + x_right) / 2   # the floorplan's axis: each converter's half mirrors the other's


COMPACT = {1}      # rows whose devices share one body tap a run of like devices
GAP_C = 1.3        # diffusion to the next gate contact, in such a run


def place(devs, x, r, draw=True):
    """devices left to right from x; returns the right end of the last one"""
    prev = None
    pkey = None
    xe = None
    last_tap = x
    for d in devs:
        body = d[2][3]
        key = (TYPES[d[1]][0], body)
        tap = not (r in COMPACT and key == pkey)
        if not tap:
            # latch-up: every diffusion within 15 um of its tap
            tap = xe + GAP_C + (d[5] + 1) * SD + d[5] * d[4] - last_tap > 13.0
        if xe is not None:
            x = xe + (GAP if tap else GAP_C)
        if prev is not None and TYPES[d[1]][0] and prev != body and prev in ("VDD", "VREF"):
            x += 1.5
        if tap:
            last_tap = x - 2.0
        if draw:
            xe = mos(x, yr, d[1], d[2], d[3], d[4], d[5], r, tap)
        else:
            xr = x + (d[5] + 1) * SD + d[5] * d[4]
            xe = xr + 2.0 if xr - x > 8.0 else xr
        pkey = key
        prev = body if TYPES[d[1]][0] else None
    return xe


HALVES = {0: (row0_d, row0_v), 1: (row1_d, row1_v)}
row_geo = []
for r, devs in enumerate(ROWS):
    wmax = max(d[3] for d in devs)
    ch_top = y_top
    ch_bot = ch_top - (max(row_idx[r].values()) + 1) * 0.8 - 0.3
    yr = ch_bot - 0.3 - 0.16 - VIA_DY - wmax
    if r in HALVES:
        # DTC half left of the axis, the VTC half its mirror image, taps and contacts too
        left, right = HALVES[r]
        wl = place(left, 0.0, r, False) + 2.0
        wk = place(row1_k, 0.0, r, False) + 2.0 if r == 1 else 0.0
        xl = (XA + 3.0) if r == 0 else XC - wk / 2 - 1.5 - wl + 2.0
        place(left, xl, r)
        MX = XC
        place(right, xl, r)
        MX = None
        if r == 1:
            place(row1_k, XC - wk / 2 + 2.0, r)
    else:
        w = place(devs, 0.0, r, False) + 2.0
        place(devs, XC - w / 2 + 2.0, r)
    row_geo.append((ch_bot, ch_top, yr, wmax))
    y_top = yr - 0.18 - 1.5

# ---- SPINES ----
PORTS = ["VDD", "VSS", "VIN", "VREF", "PH_S", "PH_SB", "PH_R", "CHG", "CHGB", "NBC", "NC", "PB", "PC",
         "DB5", "DB4", "DB3", "DB2", "DB1", "DB0", "CMP_V", "CMP_D"]


def regions(net):
    s = set()
    for reg, _, _ in stubs.get(net, []):
        s.add("array" if isinstance(reg, tuple) else reg)
    return s


spine_nets = [n for n in stubs if n in PORTS or len(regions(n)) > 1]
spine_nets.sort(key=lambda n: (n not in PORTS, PORTS.index(n) if n in PORTS else 0, n))
SP0 = JL - JWD / 2 - JSM - 1.0
# the VTC's own ports on its side: CMP_V the mirror image of CMP_D, VIN beside it
RIGHT = ("CMP_V", "VIN")
left = [n for n in spine_nets if (n in PORTS or n in TRACKS) and n not in RIGHT]
spine_x = {n: SP0 - i * 1.0 for i, n in enumerate(left)}
spine_x["CMP_V"] = 2 * XC - spine_x["CMP_D"]
spine_x["VIN"] = spine_x["CMP_V"] + 1.0
# inner nets: a spine of their own at the middle of their stubs, clear of the others
taken = list(spine_x.values()) + [JL, JR]
# the ramp nodes' spines mirror each other about the axis
for n, x in (("ramp_d", XC - 0.5), ("ramp_v", XC + 0.5)):
    spine_x[n] = x
    taken.append(x)
for n in sorted(set(spine_nets) - set(spine_x)):
    xs = sorted(x for reg, x, _ in stubs[n])
    x = round(xs[len(xs) // 2] * 2) / 2
    while any(abs(x - t) < (1.5 if t in (JL, JR) else 1.0) for t in taken):
        x += 1.0
    taken.append(x)
    spine_x[n] = x

# buses in each row's channel
spine_pts = {n: [] for n in spine_nets}
for r, (ch_bot, ch_top, yr, wmax) in enumerate(row_geo):
    for i, n in enumerate(row_nets[r]):
        i = row_idx[r][n]
        by = ch_top - 0.3 - 0.25 - i * 0.8
        xs = [x for reg, x, _ in stubs[n] if reg == r]
        for reg, x, vy in stubs[n]:
            if reg == r:
                rect("met2", x - 0.15, vy - 0.16, x + 0.15, by + 0.185)
                sq("via2", x, by, 0.2)
        if n in spine_x:
            xs.append(spine_x[n])
            sq("via3", spine_x[n], by, 0.2)
            spine_pts[n].append(by)
        if n == "top_d":
            xs.append(JL)
            jy_d = by
        if n == "top_v":
            xs.append(JR)
            jy_v = by
        if n == "ramp_v" and r == 0:
            xs.append(XDR)
            ry_v = by
        rect("met3", min(xs) - 0.25, by - 0.25, max(xs) + 0.25, by + 0.25)

# comparator row: the VSS shield track, and VSS dummies mirroring the left spines' crossings
ch_bot1, ch_top1, yr1, _ = row_geo[1]
x1 = max(x for n in row_nets[1] for reg, x, _ in stubs[n] if reg == 1)
sy = ch_top1 - 0.3 - 0.25 - ORDER[1].index("VSS shield") * 0.8
rect("met3", spine_x["VSS"] - 0.25, sy - 0.25, x1 + 0.25, sy + 0.25)
sq("via3", spine_x["VSS"], sy, 0.2)
spine_pts["VSS"].append(sy)

# switch row: bp_o shields on both sides of the DTC's top-plate bus, from bp_o's spine
ch_bot0, ch_top0, _, _ = row_geo[0]
xd = max(x for reg, x, _ in stubs["top_d"] if reg == 0) + 1.0
for k in ("bp_o shield", "bp_o shield 2"):
    y = ch_top0 - 0.3 - 0.25 - ORDER[0].index(k) * 0.8
    rect("met3", spine_x["bp_o"] - 0.25, y - 0.25, xd, y + 0.25)
    sq("via3", spine_x["bp_o"], y, 0.2)
    spine_pts["bp_o"].append(y)

# array tracks (met1) to their spines
for n in TRACKS:
    per = {}
    for reg, x, y in stubs.get(n, []):
        if isinstance(reg, tuple) and reg[0] == "track":
            per.setdefault(y, []).append(x)
    for ty, xs in per.items():
        sx = spine_x[n]
        rect("met1", sx - 0.3, ty - 0.15, max(xs) + 0.16, ty + 0.15)
        sq("via1", sx, ty, 0.15)
        rect("met2", sx - 0.3, ty - 0.3, sx + 0.3, ty + 0.3)
        sq("via2", sx, ty, 0.2)
        rect("met3", sx - 0.3, ty - 0.3, sx + 0.3, ty + 0.3)
        sq("via3", sx, ty, 0.2)
        spine_pts[n].append(ty)
for reg, x, y in stubs["VSS"]:
    if isinstance(reg, tuple) and reg[0] == "ring":
        sx = spine_x["VSS"]
        rect("met3", sx - 0.3, y - 0.3, x, y + 0.3)
        sq("via3", sx, y, 0.2)
        spine_pts["VSS"].append(y)

spine_y = {}
for n, pts in spine_pts.items():
    sx = spine_x[n]
    y0, y1 = min(pts), max(pts)
    if n in PORTS:
        y0 = min(y0, y_top - 2.0)
    rect("met4", sx - 0.2, y0 - 0.3, sx + 0.2, y1 + 0.3)
    spine_y[n] = (y0 - 0.3, y1 + 0.3)
    if n in PORTS:
        top.shapes(ly.layer(*PIN["met4"])).insert(db.Box(g(sx - 0.2), g(y0 - 0.3), g(sx + 0.2), g(y0 + 0.7)))
        top.shapes(ly.layer(*LABEL["met4"])).insert(db.Text(n, db.Trans(g(sx), g(y0 + 0.2))))

# VSS dummies on the VTC half where a left spine crosses the DTC half of the comparator row
vy = ch_top1 - 0.3 - 0.25 - row_idx[1]["VSS"] * 0.8
for n in left:
    y0, y1 = max(spine_y[n][0], yr1 - 0.5), min(spine_y[n][1], ch_top1 + 0.4)
    xm = 2 * XC - spine_x[n]
    if y1 <= y0 or any(abs(xm - spine_x[m]) < 0.5 for m in RIGHT):
        continue
    rect("met4", xm - 0.2, y0, xm + 0.2, y1)
    ys = [y for y in (vy, sy) if y0 < y < y1]
    if not ys:
        raise SystemExit("dummy for %s misses both VSS tracks" % n)
    sq("via3", xm, ys[0], 0.2)

# joiners
for jx, jy, rows, name in ((JL, jy_d, set(range(NR)) - ROWS_V, "top_d"), (JR, jy_v, ROWS_V, "top_v")):
    yt = max(row_y[r] for r in rows)
    hw = JWD / 2 if name == "top_d" else 0.8
    rect("met5", jx - hw, jy - 0.8, jx + hw, yt + 0.8)
    sq("via4", jx, jy, 0.8)
    rect("met4", jx - 0.6, jy - 0.6, jx + 0.6, jy + 0.6)
    sq("via3", jx, jy, 0.2)
    top.shapes(ly.layer(*LABEL["met5"])).insert(db.Text(name, db.Trans(g(jx), g(jy + 2.0))))

# ---- DTC JOINER SHIELD ----
# metal4 under top_d's joiner in segments: bits by weight, the rest on bp_o (always switched);
# each segment tied by a metal3 riser to its own track in the nearest channel
SHIELD_BITS = (("bp5", 16), ("bp4", 8), ("bp3", 4), ("bp2", 2))
segs = [("bp_o", 1.0 - JFRAC)] + [(n, JFRAC * w / sum(v for _, v in SHIELD_BITS))
                                  for n, w in SHIELD_BITS]
y0 = jy_d + 0.6 + 0.6
y1 = max(row_y[r] for r in set(range(NR)) - ROWS_V) + 0.8
avail = y1 - y0 - 0.4 * (len(segs) - 1)
sx0s, sx1s = JL - JWD / 2 - JSM, x_left + 0.14 - 0.4
for i, (n, f) in enumerate(segs):
    ya, yb = y0, y0 + avail * f
    y0 = yb + 0.4
    rect("met4", sx0s, ya, sx1s, yb)
    tys = [y for reg, x, y in stubs[n] if isinstance(reg, tuple) and reg[0] == "track"]
    ym = (ya + yb) / 2
    ty = min(tys, key=lambda t: abs(t - ym))
    yv = min(max(ty, ya + 0.3), yb - 0.3)
    rx = sx0s + 0.45 + 0.8 * i
    sq("via1", rx, ty, 0.15)
    rect("met2", rx - 0.2, ty - 0.2, rx + 0.2, ty + 0.2)
    sq("via2", rx, ty, 0.2)
    rect("met3", rx - 0.2, min(ty, yv) - 0.2, rx + 0.2, max(max(ty, yv) + 0.2, min(ty, yv) + 0.4))
    sq("via3", rx, yv, 0.2)

# ---- RAMP-NODE BALANCE ----
# metal4 on ramp_v over a VSS metal3 plate, right of the array: the DTC top plate's fixed
# capacitance to static nets is charged from 0 to VREF each conversion, and so is this
yb0 = ring_lo - 1.14
rect("met3", XDR - 1.0, yb0, XDR + DW + 0.5, yb0 + DH + 1.0)
rect("met3", slot_x(NC + 1), ring_lo - 1.0, XDR - 1.0, ring_lo + 1.0)
rect("met4", XDR - 0.3, ry_v - 0.3, XDR + 0.3, yb0 + 0.5)
sq("via3", XDR, ry_v, 0.2)
rect("met4", XDR - 0.3, yb0 + 0.5, XDR + DW, yb0 + 0.5 + DH)

# inner labels on their spines
for n in ("ramp_v", "ramp_d"):
    if n in spine_x:
        top.shapes(ly.layer(*LABEL["met4"])).insert(db.Text(n, db.Trans(g(spine_x[n]), g(spine_pts[n][0]))))

# ---- WELLS ----
for body, boxes in wells.items():
    reg = db.Region()
    y0, y1 = min(b[1] for b in boxes), max(b[3] for b in boxes)
    for b in boxes:
        reg.insert(db.Box(g(b[0]), g(y0), g(b[2]), g(y1)))
    reg.merge()
    reg = reg.sized(g(0.7)).sized(-g(0.7))
    shapes["nwell"] += reg
for k in ("nsdm", "psdm", "lvtn", "hvtp", "npc"):
    shapes[k] = shapes[k].merged().sized(g(0.19)).sized(-g(0.19))

for k, reg in shapes.items():
    top.shapes(li_[k]).insert(reg.merged())

out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/atilev_core.gds"
ly.write(out)
bb = top.dbbox()
print("atilev_core: %.1f x %.1f um = %.0f um^2" % (bb.width(), bb.height(), bb.width() * bb.height()))
print("units:", dict(sorted(units.items())))
