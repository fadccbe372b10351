"""sedff_eq_1: sedff_1 with the feedback equalizer at the flop's data input; 40 transistors = sedff_1 (34) + 6.

Enable multiplexer (DE: TE passes D, TH holds) into dd, scan multiplexer (SE: TD passes dd, TS passes SI) into
dm, then the equalizer (six devices: feed-forward NE1/PE1, control stacks NE2+NE3 and PE2+PE3 gated from
sf = !Q; sizes and reasons in sdff_eq_1: NE1 L 0.15, PE1 L 0.60, NE2/NE3 L 0.35, PE2/PE3 L 0.50) drives the
master's TG T1. The equalizer inverts, so the slave copies mf (T3) and Q stays = D; the hold input is the
master's mb (Q's polarity here, the static latch through the open master explained in edff_eq_1). Scan data
passes the equalizer too, so SI sees the same shifted switching point as D.
Measured on the extracted layout (goslice.flops, tt, 0.40 V), the data input's switching point against the
feed-forward pair's own (264/283/308 mV): after a stored 0 -18/-24/-17 mV, after a stored 1 +26/+23/+29 mV at
-40/27/125 C, clock high after the capture edge (python -m pytest tests/cases/test_07_flops.py -k threshold). PROBES labels the equalizer output e for that measurement.
Layout: edff_eq_1's 23 gate slots unchanged (placement prefix), the scan multiplexer in 4 more; routes from
bench/stickroute.py, met1 jumpers at minimum width (THIN_MET1).
"""
from goslice.cells import _flop

FUNCTION = {}
CLOCK = "CLK"
NEXT = _flop.next_state(scan=True, enable=True)
SEQUENCE = _flop.sequence(scan=True, enable=True)
THIN_MET1 = True
CIRCUIT = _flop.flop("sedff_eq_1", scan=True, enable=True, eq=True)
PLACE = {"n": "NQ' NC1 . NS' NSF NT4 NT3 . NC2' NMF NT2 NT1 . NM . NTE NTH . NDE' NE1 NE3 NE2 . NSE . NTS NTD",
         "p": "PQ' PC1 . PS . PT3 PT4 PSF PC2 . PT1 PT2 PMF PM . PTH PTE . PDE' PE1 PE3 . PE2' PSE . PTD PTS"}
ROUTES = {
    "D": [[(30, 1), (30, 3)], [(34, 4), (34, 5)], ["met1", (30, 3), (30, 4), (34, 4)]],
    "DE": [["met1", (31, 3), (37, 3)]],
    "Q": [[(0, 1), (0, 5)]],
    "SE": [[(47, 2), (47, 3)], [(51, 2), (51, 3)], ["met1", (47, 2), (51, 2)]],
    "SI": [[(49, 1), (49, 6)], [(49, 1), (50, 1)], [(49, 6), (54, 6)], [(54, 5), (54, 6)]],
    "clkn": [[(4, 1), (4, 5)], [(11, 2), (11, 3)], [(17, 2), (17, 3)], [(23, 2), (23, 3)], ["met1", (4, 2), (11, 2)], ["met1", (11, 2), (17, 2)], ["met1", (17, 2), (23, 2)]],
    "clkp": [[(13, 3), (13, 4)], [(16, 1), (16, 3)], [(18, 3), (18, 5)], [(21, 3), (21, 4)], ["met1", (16, 3), (18, 3)], ["met1", (18, 5), (19, 5), (19, 4), (21, 4)], ["met1", (16, 3), (15, 3), (15, 4), (13, 4)]],
    "dd": [[(32, 1), (32, 5)], [(50, 3), (50, 5)], [(53, 1), (54, 1)], ["met1", (32, 5), (50, 5)], ["met1", (50, 3), (52, 3), (52, 2), (53, 2), (53, 1)]],
    "deb": [[(33, 2), (33, 3)], [(36, 1), (36, 5)], ["met1", (36, 2), (33, 2)]],
    "dm": [[(43, 3), (45, 3)], [(45, 3), (45, 4)], [(52, 1), (52, 5)], ["met1", (52, 4), (45, 4)], ["met1", (43, 3), (39, 3)]],
    "e": [[(40, 1), (40, 5)], ["met1", (20, 5), (28, 5), (28, 4), (29, 4), (29, 2), (24, 2), (24, 1)], ["met1", (24, 1), (40, 1)]],
    "m": [[(22, 1), (22, 5)], [(27, 3), (27, 4)], ["met1", (22, 4), (27, 4)]],
    "mb": [[(19, 3), (19, 6)], [(19, 6), (25, 6)], [(25, 3), (25, 6)], [(28, 1), (28, 5)], [(28, 5), (31, 5)], [(31, 5), (31, 6)], [(31, 6), (35, 6)], [(34, 1), (34, 3)], [(34, 3), (35, 3)], [(35, 3), (35, 6)], ["met1", (28, 3), (25, 3)]],
    "mf": [[(10, 3), (10, 5)], [(14, 1), (14, 3)], [(20, 1), (20, 3)], [(24, 3), (24, 5)], ["met1", (10, 3), (14, 3)], ["met1", (14, 1), (20, 1)], ["met1", (20, 3), (24, 3)]],
    "pe": [[(42, 5), (44, 5)]],
    "s": [[(1, 3), (1, 5)], [(7, 3), (7, 5)], [(11, 5), (12, 5)], [(12, 1), (12, 5)], ["met1", (11, 5), (7, 5)], ["met1", (7, 5), (1, 5)]],
    "sb": [[(6, 1), (6, 3)], [(8, 3), (8, 5)], [(8, 3), (9, 3)], [(8, 5), (9, 5)], [(9, 5), (9, 6)], [(9, 6), (15, 6)], [(15, 3), (15, 6)], ["met1", (6, 3), (9, 3)]],
    "seb": [[(48, 1), (48, 6)], [(53, 3), (53, 5)], ["met1", (48, 6), (53, 6), (53, 5)]],
    "sf": [[(41, 3), (41, 6)], ["met1", (10, 1), (2, 1), (2, 4), (12, 4), (12, 5), (14, 5)], ["met1", (14, 5), (17, 5), (17, 6), (41, 6)]],
}
PINS = {"CLK": (3, 3), "D": (30, 3), "DE": (31, 3), "SE": (47, 3), "SI": (49, 3), "Q": (0, 3)}
PROBES = {'e': (24, 1)}
