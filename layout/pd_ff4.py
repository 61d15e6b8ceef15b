# pd_ff4 layout
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KL = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'klayout')
sys.path += [os.path.join(KL, 'python'), os.path.join(KL, 'python', 'pycell4klayout-api', 'source', 'python')]
import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the library SG13_dev

ly = db.Layout()
ly.technology_name = 'sg13g2'
# layers: Metal1 and Metal2 inside a device, Metal3 vertical wiring, Metal4 horizontal wiring
# between the blocks of a flip-flop, Metal5 VDD straps and DN
LAY = {'act': (1, 0), 'poly': (5, 0), 'cont': (6, 0), 'm1': (8, 0), 'v1': (19, 0), 'm2': (10, 0),
       'v2': (29, 0), 'm3': (30, 0), 'v3': (49, 0), 'm4': (50, 0), 'v4': (66, 0), 'm5': (67, 0),
       'nwell': (31, 0)}
TEXT = {'m2': (10, 25), 'm3': (30, 25), 'm4': (50, 25), 'm5': (67, 25)}
PIN = {'m2': (10, 2), 'm3': (30, 2), 'm4': (50, 2), 'm5': (67, 2)}
L = {k: ly.layer(*v) for k, v in LAY.items()}
METALS = ['m1', 'm2', 'm3', 'm4', 'm5']


def rect(c, lay, x1, y1, x2, y2):
    c.shapes(L[lay]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hline(c, lay, y, x1, x2, w=0.3):
    rect(c, lay, min(x1, x2) - w / 2, y - w / 2, max(x1, x2) + w / 2, y + w / 2)


def vline(c, lay, x, y1, y2, w=0.3):
    rect(c, lay, x - w / 2, min(y1, y2) - w / 2, x + w / 2, max(y1, y2) + w / 2)


def stack(c, x, y, lo, hi):
    # vias from metal lo to metal hi at (x, y), 0.19 um cuts, 0.4 um pads on the layers between
    a, b = METALS.index(lo), METALS.index(hi)
    for i in range(a, b):
        rect(c, 'v%d' % (i + 1), x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        if a < i:
            rect(c, METALS[i], x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def place(c, name, x, y, **par):
    pc = ly.create_cell(name, 'SG13_dev', {k: str(v) for k, v in par.items()})
    c.insert(db.DCellInstArray(pc.cell_index(), db.DTrans(db.DVector(x, y))))


def mos(c, x, y, w, l, ng, gate, kind='nmos'):
    # sg13_lv_nmos (or pmos) of ng fingers, Activ from (x, y); sources on the even finger straps,
    # drains on the odd ones. Metal2 bars: source at the Activ's bottom edge, drain at its top
    # edge, gate above (gate='top') or below ('bot') the Activ over a poly bar that joins the
    # fingers. Returns the centre y of the three bars and the x spans of the gate bar, the drain
    # bar and the device.
    place(c, kind, x, y, w='%gu' % w, l='%gu' % l, ng=ng)
    wf, p = w / ng, l + 0.38
    cs = [x + 0.15 + k * p for k in range(ng + 1)]          # finger strap centres
    gs = [x + 0.34 + i * p for i in range(ng)]              # gate left edges
    for k, cx in enumerate(cs):
        yv = y + 0.15 if k % 2 == 0 else y + wf - 0.15
        rect(c, 'm1', cx - 0.105, yv - 0.145, cx + 0.105, yv + 0.145)
        rect(c, 'v1', cx - 0.095, yv - 0.095, cx + 0.095, yv + 0.095)
    rect(c, 'm2', cs[0] - 0.15, y, cs[-1] + 0.15, y + 0.3)
    dx = (cs[1] - 0.15, max(cs[1], cs[-2]) + 0.15)         # one finger: its drain strap alone
    rect(c, 'm2', dx[0], y + wf - 0.3, dx[1], y + wf)
    s, y0 = (1, y + wf) if gate == 'top' else (-1, y)
    gx1, gx2 = gs[0] - 0.1, gs[-1] + l + 0.1
    for g in gs:
        rect(c, 'poly', g, y0, g + l, y0 + s * 0.5)
        rect(c, 'cont', g + l / 2 - 0.08, y0 + s * 0.27, g + l / 2 + 0.08, y0 + s * 0.43)
    rect(c, 'poly', gx1, y0 + s * 0.2, gx2, y0 + s * 0.5)
    rect(c, 'm1', gx1, y0 + s * 0.22, gx2, y0 + s * 0.48)
    for g in gs[::2]:
        rect(c, 'v1', g + l / 2 - 0.095, y0 + s * 0.255, g + l / 2 + 0.095, y0 + s * 0.445)
    rect(c, 'm2', gx1, y0 + s * 0.25, gx2, y0 + s * 0.45)
    return {'s': y + 0.15, 'd': y + wf - 0.15, 'g': y0 + s * 0.35, 'gx': (gx1, gx2),
            'dx': dx, 'x': (x, cs[-1] + 0.15)}


def res(c, x, y, l):
    # rppd w=2u, body from (x, y) upwards; both heads get Via1 and a Metal2 pad
    place(c, 'rppd', x, y, w='2u', l='%gu' % l)
    for yh in (y - 0.28, y + l + 0.28):
        rect(c, 'm2', x + 0.02, yh - 0.15, x + 1.98, yh + 0.15)
        for i in range(4):
            xv = x + 0.3 + i * 0.45
            rect(c, 'v1', xv - 0.095, yh - 0.095, xv + 0.095, yh + 0.095)
    return y - 0.28, y + l + 0.28


# ---- rows of a flip-flop cell (y of each row's Activ; the cell's bottom edge is y = 0) -----------
# The tails are a bank of NT rows of 8u fingers at a pitch PT, each tail NT devices in parallel,
# below the latches' rows. A second substrate tie row at Y_T, above the bank, keeps every NMOS
# within 20 um of a tie (LU.b).
Y_D, NT, FT, PT = 1.5, 4, 8.0, 9.2
Y_T = Y_D + (NT - 1) * PT + FT + 1.0
DY = Y_T + 1.5 - 7.2                                   # the latches' rows above the bank
Y_C, Y_B, Y_A, Y_R = 7.2 + DY, 10.8 + DY, 14.4 + DY, 18.0 + DY   # clock pair, cross pair, tracking pair, loads
H = 25.7 + DY                                         # VDD rail at [H - 0.8, H], VSS rail at [0, 1.8]
# Metal4 lines across the cell (centre y): buffer outputs, master outputs, slave outputs
Y_CP, Y_CN = Y_C - 0.35, Y_C + 2.35
Y_MN, Y_MP = Y_A - 0.35, Y_A + 2.35
Y_QN, Y_QP = 12.0 + DY, 13.5 + DY
XQ, XS, XT = 1.45, 2.2, 1.0      # Metal3 columns from a block's axis: outputs, pair sources, tail node
XV = 2.0                         # Metal3 columns of the tail bank's sources, to the VSS rail
XCK, XG = 3.5, 3.4               # clock-pair and (slave) tracking-pair gate via stacks


def tails(c, xa, wt, nt, xd, xg):
    # a tail of NT devices wt/nt fingers each, l = 0.5u, in the bank around axis xa; drains joined
    # by the Metal3 columns at xa +- xd (returns the top drain's y), sources by the columns at
    # xa +- XV from the VSS rail to the tie row, gates by the column at xg down to the cell's
    # bottom edge
    wd = 0.3 + nt * 0.88
    ms = [mos(c, xa - wd / 2, Y_D + j * PT, wt, 0.5, nt, 'top') for j in range(NT)]
    for x in (xa - XV, xa + XV):
        vline(c, 'm3', x, 0.9, Y_T + 0.3)
        for yv in [0.9] + [m['s'] for m in ms[1:]]:
            stack(c, x, yv, 'm2', 'm3')
        stack(c, x, Y_T + 0.3, 'm1', 'm3')
    for x in (xa - xd, xa + xd):
        vline(c, 'm3', x, ms[0]['d'], ms[-1]['d'])
        for m in ms:
            stack(c, x, m['d'], 'm2', 'm3')
    vline(c, 'm3', xg, 0, ms[-1]['g'])
    for m in ms:
        stack(c, xg, m['g'], 'm2', 'm3')
    return ms[-1]['d']


def pair(c, xa, y, w, ng, gl, gr, l=0.13):
    # two equal devices either side of the axis xa, 0.6 um apart; source bars joined
    wd = 0.3 + ng * (l + 0.38)
    a = mos(c, xa - 0.3 - wd, y, w, l, ng, gl)
    b = mos(c, xa + 0.3, y, w, l, ng, gr)
    rect(c, 'm2', xa - 0.3 - wd, y, xa + 0.3 + wd, y + 0.3)
    return a, b


def latch(c, xa, rl, wa, na, wb, nb, wc, nc, wt, nt, xg, master):
    # CML latch around axis xa: loads rppd 2u x rl, tracking pair wa/na fingers (M1 left: D=QN,
    # G=DP; M2 right: D=QP, G=DN), cross pair (M3 left: D=QN, G=QP; M4 right: D=QP, G=QN), clock
    # pair (M5 left: D=S1, G=CKT; M6 right: D=S2, G=CKH), tail M7 (D=ST, G=VBT) in the bank
    m1, m2 = pair(c, xa, Y_A, wa, na, 'top', 'bot')
    m3, m4 = pair(c, xa, Y_B, wb, nb, 'top', 'bot')
    # the master's CKT is CN and the slave's CKT is CP: CN's gate bar is on top in both
    m5, m6 = pair(c, xa, Y_C, wc, nc, 'top' if master else 'bot', 'bot' if master else 'top')
    yt = tails(c, xa, wt, nt, XT, xg)
    yb, _ = res(c, xa - XQ - 1, Y_R, rl)
    res(c, xa + XQ - 1, Y_R, rl)
    # cross coupling: M3's gate bar to QP, M4's to QN
    rect(c, 'm2', m3['gx'][1], m3['g'] - 0.1, xa + XQ + 0.15, m3['g'] + 0.1)
    rect(c, 'm2', xa - XQ - 0.15, m4['g'] - 0.1, m4['gx'][0], m4['g'] + 0.1)
    # QN and QP columns: load head, tracking drain, cross drain, cross gate
    for sx, vias in ((-1, (m1['d'], m3['d'], m4['g'])), (1, (m2['d'], m4['d'], m3['g']))):
        x = xa + sx * XQ
        vline(c, 'm3', x, min(vias), yb)
        for yv in vias + (yb,):
            stack(c, x, yv, 'm2', 'm3')
    # S1: tracking sources to M5's drain; S2: cross sources to M6's drain; ST: clock sources to tail
    vline(c, 'm3', xa - XS, m5['d'], m1['s'])
    vline(c, 'm3', xa + XS, m6['d'], m3['s'])
    for x, ys in ((xa - XS, (m5['d'], m1['s'])), (xa + XS, (m6['d'], m3['s']))):
        for yv in ys:
            stack(c, x, yv, 'm2', 'm3')
    for x in (xa - XT, xa + XT):
        vline(c, 'm3', x, yt, m5['s'])
        stack(c, x, m5['s'], 'm2', 'm3')
    # clock-pair gates to the Metal4 lines
    stack(c, xa - XCK, m5['g'], 'm2', 'm4')
    stack(c, xa + XCK, m6['g'], 'm2', 'm4')
    return m1, m2


def ckbuf(c, xa):
    # clock buffer around axis xa: input pair at the cross-pair row (M1 left: D=CON, G=CIP; M2 right:
    # D=COP, G=CIN), tail in the bank, loads rppd 2u x 4.5u
    m1, m2 = pair(c, xa, Y_B, 12, 6, 'top', 'top')
    yt = tails(c, xa, 80, 10, 0.5, xa + 3.6)
    yb, _ = res(c, xa - XQ - 1, Y_R, 4.5)
    res(c, xa + XQ - 1, Y_R, 4.5)
    # CON from its load to M1's drain and down to the CN line; COP to the CP line
    for x, yl, yd in ((xa - XQ, Y_CN, m1['d']), (xa + XQ, Y_CP, m2['d'])):
        vline(c, 'm3', x, yl, yb)
        stack(c, x, yb, 'm2', 'm3')
        stack(c, x, yd, 'm2', 'm3')
        stack(c, x, yl, 'm3', 'm4')
    # SB: pair sources to the tail's drain
    for x in (xa - 0.5, xa + 0.5):
        vline(c, 'm3', x, yt, m1['s'])
        stack(c, x, m1['s'], 'm2', 'm3')
    # input gates: Metal3 up to the cell's top edge, where the clock lines are joined
    for x, m in ((xa - 2.6, m1), (xa + 2.6, m2)):
        vline(c, 'm3', x, m['g'], H)
        stack(c, x, m['g'], 'm2', 'm3')


# ---- the flip-flop cell ------------------------------------------------------------------------
XS_A, XB_A, XM_A = 7.32, 19.89, 30.42       # axes of slave, clock buffer, master
W = 35.3                                    # cell width; the master's inner edge is at x = W
XE = XM_A + 4.3                             # the master's data gates reach the inner edge here
# the tails' gate columns, at x = 3.3, 23.49 and 30.42, leave the middle of the bias strip free
XGV = (3.3, XB_A + 3.6, XM_A)
ff = ly.create_cell('pd_ff4_ff')
latch(ff, XS_A, 4.5, 16, 8, 12, 6, 24, 12, 80, 10, XGV[0], master=False)
mm1, mm2 = latch(ff, XM_A, 6.1, 12, 6, 8, 4, 16, 8, 48, 6, XGV[2], master=True)
ckbuf(ff, XB_A)
# supplies: VSS rail with substrate ties under it, VDD rail over the load heads
rect(ff, 'm2', 0, 0, W, 1.8)
place(ff, 'ptap1', 0.3, 0.2, w='%gu' % (W - 0.6), l='0.6u')
for i in range(int((W - 1.0) / 1.5)):
    x = 0.7 + i * 1.5
    rect(ff, 'v1', x - 0.095, 0.405, x + 0.095, 0.595)
# the second tie row, joined to VSS by the tails' source columns
place(ff, 'ptap1', 0.3, Y_T, w='%gu' % (W - 0.6), l='0.6u')
rect(ff, 'm2', 0, H - 0.8, W, H)
for xa, rl in ((XS_A, 4.5), (XB_A, 4.5), (XM_A, 6.1)):
    for sx in (-1, 1):
        rect(ff, 'm2', xa + sx * XQ - 0.98, Y_R + rl + 0.13, xa + sx * XQ + 0.98, H - 0.8)
# Metal4 lines: buffer outputs to both latches' clock pairs; master outputs to the slave's
# tracking pair; slave outputs to the outer edge
hline(ff, 'm4', Y_CP, XS_A - XCK, XM_A + XCK)
hline(ff, 'm4', Y_CN, XS_A + XCK, XM_A - XCK)
hline(ff, 'm4', Y_MN, XS_A + XG, XM_A - XQ)
hline(ff, 'm4', Y_MP, XS_A - XG, XM_A + XQ)
stack(ff, XS_A + XG, Y_MN, 'm2', 'm4')
stack(ff, XS_A - XG, Y_MP, 'm2', 'm4')
stack(ff, XM_A - XQ, Y_MN, 'm3', 'm4')
stack(ff, XM_A + XQ, Y_MP, 'm3', 'm4')
hline(ff, 'm4', Y_QN, 0, XS_A - XQ)
hline(ff, 'm4', Y_QP, 0, XS_A + XQ)
stack(ff, XS_A - XQ, Y_QN, 'm3', 'm4')
stack(ff, XS_A + XQ, Y_QP, 'm3', 'm4')
# the master's data gates: the gate bars of its M1 (DP, on top) and M2 (DN, below) out to the inner edge
rect(ff, 'm2', mm1['gx'][1], mm1['g'] - 0.1, XE + 0.2, mm1['g'] + 0.1)
rect(ff, 'm2', mm2['gx'][1], mm2['g'] - 0.1, XE + 0.2, mm2['g'] + 0.1)
stack(ff, XE, mm1['g'], 'm2', 'm4')
stack(ff, XE, mm2['g'], 'm2', 'm5')

# ---- the block: four flip-flops about the centre lines, the tail bias in a strip between them ----
top = ly.create_cell('pd_ff4')
C = 0.6                                      # half the width of the vertical centre channel
S = 6.0                                      # half the height of the bias strip
X0 = W + C                                   # outer edge at x = -X0 and +X0
YT = S + H + 1.5                             # outer edge at y = -YT and +YT
# FF0 top left, FF180 top right, FF90 bottom left, FF270 bottom right, mirrored about the centre lines
TRANS = {'FF0': db.DTrans(db.DVector(-X0, S)), 'FF180': db.DTrans(db.DTrans.M90, db.DVector(X0, S)),
         'FF90': db.DTrans(db.DTrans.M0, db.DVector(-X0, -S)), 'FF270': db.DTrans(db.DTrans.R180, db.DVector(X0, -S))}
for t in TRANS.values():
    top.insert(db.DCellInstArray(ff.cell_index(), t))
# supplies: VSS and VDD rails joined across the centre channel; VDD straps on Metal5 at both sides
for sy in (1, -1):
    rect(top, 'm2', -C, sy * S, C, sy * (S + 1.8))
    rect(top, 'm2', -C, sy * (S + H - 0.8), C, sy * (S + H))
for sx in (1, -1):
    vline(top, 'm5', sx * (X0 - 0.3), -(S + H - 0.4), S + H - 0.4, w=0.6)
    for sy in (1, -1):
        stack(top, sx * (X0 - 0.3), sy * (S + H - 0.4), 'm2', 'm5')
# data: DP on Metal4 and DN on Metal5 down the vertical centre line, branches to the four masters
vline(top, 'm4', 0, -YT + 0.15, YT - 0.15)
vline(top, 'm5', 0, -YT + 0.15, YT - 0.15)
for sy in (1, -1):
    hline(top, 'm4', sy * (S + Y_MP), -(X0 - XE), X0 - XE)
    hline(top, 'm5', sy * (S + Y_MN), -(X0 - XE), X0 - XE)
# clocks: CKIP (Metal3) and CKIN (Metal2) along the top edge, CKQP and CKQN along the bottom; each
# buffer input's Metal3 column goes on to its line
Y2, Y3 = S + H + 0.6, S + H + 1.2
for sy in (1, -1):
    hline(top, 'm2', sy * Y2, -X0, X0)
    hline(top, 'm3', sy * Y3, -X0, X0)
for name, t in TRANS.items():
    swap = name in ('FF180', 'FF270')          # pins swapped: CIP on the N clock
    for xl, cip in ((XB_A - 2.6, True), (XB_A + 2.6, False)):
        p = t * db.DPoint(xl, H)
        sy = 1 if p.y > 0 else -1
        if cip != swap:                        # the P clock: on to the Metal3 line
            vline(top, 'm3', p.x, p.y, sy * Y3)
        else:
            vline(top, 'm3', p.x, p.y, sy * Y2)
            stack(top, p.x, sy * Y2, 'm2', 'm3')

# ---- the tail bias strip (y from -S to S): Activ rows from y = -2, VBT on Metal2 along its top --
YB = S - 0.5
hline(top, 'm2', YB, -X0, X0)
# VSS of the upper and the lower flip-flops joined across the strip
for x in (-34.7, 0, 34.7):
    vline(top, 'm3', x, -(S + 0.9), S + 0.9, w=0.6)
    for sy in (1, -1):
        stack(top, x, sy * (S + 0.9), 'm2', 'm3')
for t in TRANS.values():
    for xg in XGV:
        p = t * db.DPoint(xg, 0)
        vline(top, 'm3', p.x, p.y, YB)
        stack(top, p.x, YB, 'm2', 'm3')
# PMOS mirror in one NWell with its tie; sources and tie to the left VDD strap on Metal2. The two
# devices stand 0.9 um apart, as their pSD needs 0.31 um of space (pSD.b).
p1 = mos(top, -31.9, -2.0, 32, 0.5, 8, 'top', 'pmos')
p2 = mos(top, -23.66, -2.0, 32, 0.5, 8, 'top', 'pmos')
place(top, 'ntap1', -34.4, -2.2, w='1u', l='3.6u')
rect(top, 'nwell', -34.9, -2.6, -15.9, 2.6)
rect(top, 'm2', -X0 + 0.1, -2.0, p2['x'][1], -1.7)
rect(top, 'v1', -33.995, -1.945, -33.805, -1.755)
rect(top, 'm2', -X0 + 0.1, -2.0, -X0 + 0.5, 0.5)
stack(top, -(X0 - 0.3), 0.3, 'm2', 'm5')
# NB: both PMOS gates and XBP1's drain on Metal2, on to XBN's drain on Metal3
rect(top, 'm2', p1['gx'][0], 2.25, p2['gx'][1], 2.45)
rect(top, 'm2', p1['dx'][0], 1.7, p1['dx'][0] + 0.3, 2.45)
xn = -15.0
n1 = mos(top, xn, -2.0, 4, 0.5, 1, 'top')
xb = p2['gx'][1] - 0.25
stack(top, xb, p2['g'], 'm2', 'm3')
vline(top, 'm3', xb, p2['g'], 1.0)
hline(top, 'm3', 1.0, xb, n1['dx'][0] + 0.15)
vline(top, 'm3', n1['dx'][0] + 0.15, 1.0, n1['d'])
stack(top, n1['dx'][0] + 0.15, n1['d'], 'm2', 'm3')
# XBP2's drain up to VBT; XBN's source down to the lower VSS rail; VBN on Metal4 from the left edge
xj = p2['dx'][0] + 1.0
stack(top, xj, p2['d'], 'm2', 'm3')
vline(top, 'm3', xj, p2['d'], YB)
stack(top, xj, YB, 'm2', 'm3')
rect(top, 'm2', n1['x'][0], -(S + 0.9), n1['x'][1], -1.7)
# one finger's drain and gate bars widened to Metal2's least area (M2.d)
rect(top, 'm2', n1['dx'][0], n1['d'] - 0.45, n1['dx'][1], n1['d'] + 0.15)
rect(top, 'm2', n1['gx'][0] - 0.15, n1['g'] - 0.1, n1['gx'][1], n1['g'] + 0.1)
stack(top, xn + 0.44, n1['g'], 'm2', 'm4')
hline(top, 'm4', n1['g'], -X0, xn + 0.44)
# diode XBD (gate on VBT, source on the lower VSS rail), 8u fingers as the tails', and its drain
# resistor XBR: head at the top to XBD's drain, head at the bottom to VBT
d1 = mos(top, 13.3, -4.0, 32, 0.5, 4, 'top')
rect(top, 'm2', d1['gx'][0], d1['g'] - 0.1, d1['gx'][0] + 0.3, YB + 0.15)
rect(top, 'm2', d1['x'][0], -(S + 0.9), d1['x'][1], -3.7)
rb, rt = res(top, 22.0, -1.6, 4)
stack(top, 22.5, rt, 'm2', 'm3')
vline(top, 'm3', 22.5, d1['d'], rt)
hline(top, 'm3', d1['d'], d1['dx'][1] - 0.3, 22.5)
stack(top, d1['dx'][1] - 0.3, d1['d'], 'm2', 'm3')
stack(top, 23.5, rb, 'm2', 'm3')
vline(top, 'm3', 23.5, rb, YB)
stack(top, 23.5, YB, 'm2', 'm3')

def label(name, lay, x, y):
    top.shapes(ly.layer(*TEXT[lay])).insert(db.DText(name, db.DTrans(db.DVector(x, y))))
    top.shapes(ly.layer(*PIN[lay])).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))


label('VSS', 'm2', -X0 + 0.3, S + 1.2)
label('VDD', 'm2', -X0 + 1.0, S + H - 0.4)
label('VBN', 'm4', -X0 + 0.3, n1['g'])
label('DP', 'm4', 0, YT - 0.3)
label('DN', 'm5', 0, YT - 0.3)
label('CKIP', 'm3', -X0 + 0.3, Y3)
label('CKIN', 'm2', -X0 + 0.3, Y2)
label('CKQP', 'm3', -X0 + 0.3, -Y3)
label('CKQN', 'm2', -X0 + 0.3, -Y2)
for name, sx, sy in (('D0', -1, 1), ('D180', 1, 1), ('E90', -1, -1), ('E270', 1, -1)):
    label(name + 'P', 'm4', sx * (X0 - 0.2), sy * (S + Y_QP))
    label(name + 'N', 'm4', sx * (X0 - 0.2), sy * (S + Y_QN))

os.makedirs(os.path.join(ROOT, 'build'), exist_ok=True)
ly.write(os.path.join(ROOT, 'build', 'pd_ff4.gds'))
bb = top.dbbox()
print('pd_ff4: %.2f x %.2f um' % (bb.width(), bb.height()))

import klayout.lay as lay  # noqa: E402  the picture
view = lay.LayoutView()
view.show_layout(ly, False)
view.load_layer_props(os.path.join(KL, 'tech', 'sg13g2.lyp'))
view.max_hier()
view.zoom_fit()
view.save_image(os.path.join(ROOT, 'doc', 'plots', 'pd_ff4_layout.png'), 900, 700)
