"""sdff_1: scan flip-flop (as kit sdfxtp_1): at the rising CLK edge Q <= SI when SE = 1, else D.

28 transistors: the dff_1 core (22; see dff_1) plus a transmission-gate scan multiplexer: an SE inverter
(SE -> seb), TD passing D while SE = 0 and TS passing SI while SE = 1, both into dm, the input of the master's
TG T1. The multiplexer puts one more ratioless pass gate in series with T1 and no inverting stage, so the
data polarity and the core are those of dff_1. Devices: library sizes (nfet_01v8_lvt W 0.5 L 0.15,
pfet_01v8_lvt W 0.42 L 0.5).
Layout: dff_1's 14 gate slots unchanged (placement prefix), the multiplexer in 5 more; routes from
bench/stickroute.py, met1 jumpers at minimum width (THIN_MET1).
"""
from goslice.cells import _flop

FUNCTION = {}
CLOCK = "CLK"
NEXT = _flop.next_state(scan=True)
SEQUENCE = _flop.sequence(scan=True)
THIN_MET1 = True
CIRCUIT = _flop.flop("sdff_1", scan=True)
PLACE = {"n": "NQ' NC1 . NS' NSF NT4 NT3 . NC2' NMF NT2 NT1 . NM . NTS NTD . NSE'",
         "p": "PQ' PC1 . PS . PT3 PT4 PSF PC2 . PT1 PT2 PMF PM . PTD PTS . PSE'"}
ROUTES = {
    "D": [[(30, 3), (30, 5)], [(34, 1), (34, 2)], ["met1", (30, 3), (30, 2), (34, 2)]],
    "Q": [[(0, 1), (0, 5)]],
    "SE": [["met1", (31, 3), (37, 3)]],
    "SI": [[(29, 1), (29, 6)], [(29, 1), (30, 1)], [(29, 6), (34, 6)], [(34, 5), (34, 6)]],
    "clkn": [[(4, 1), (4, 6)], [(11, 1), (11, 3)], [(17, 1), (17, 6)], [(23, 3), (23, 6)], ["met1", (4, 6), (17, 6)], ["met1", (17, 6), (23, 6)], ["met1", (17, 1), (11, 1)]],
    "clkp": [[(16, 1), (16, 3)], [(18, 4), (18, 5)], [(18, 5), (19, 5)], [(19, 5), (19, 6)], [(19, 6), (21, 6)], [(21, 3), (21, 6)], ["met1", (16, 3), (13, 3)], ["met1", (16, 3), (17, 3), (17, 4), (18, 4)]],
    "dm": [[(24, 1), (25, 1)], [(32, 1), (32, 5)], ["met1", (20, 5), (32, 5)], ["met1", (32, 1), (25, 1)]],
    "m": [[(22, 1), (22, 5)], [(27, 3), (27, 4)], ["met1", (22, 4), (27, 4)]],
    "mb": [[(10, 3), (10, 5)], [(14, 1), (14, 2)], [(28, 1), (28, 5)], ["met1", (10, 3), (12, 3), (12, 2), (14, 2)], ["met1", (14, 2), (18, 2), (18, 3), (19, 3)], ["met1", (19, 3), (19, 2), (25, 2), (25, 3)], ["met1", (25, 3), (28, 3)]],
    "mf": [[(20, 1), (20, 3)], [(24, 3), (24, 5)], ["met1", (20, 3), (24, 3)]],
    "s": [[(1, 2), (1, 3)], [(7, 2), (7, 6)], [(7, 6), (11, 6)], [(11, 5), (11, 6)], [(11, 5), (12, 5)], [(12, 1), (12, 5)], ["met1", (7, 2), (1, 2)]],
    "sb": [[(5, 1), (5, 5)], [(5, 1), (6, 1)], [(8, 5), (9, 5)], [(9, 3), (9, 5)], [(15, 3), (15, 5)], ["met1", (5, 5), (8, 5)], ["met1", (9, 5), (15, 5)]],
    "seb": [[(33, 3), (36, 3)], [(36, 1), (36, 5)]],
    "sf": [[(14, 4), (14, 5)], ["met1", (10, 1), (9, 1), (9, 4), (14, 4)]],
}
PINS = {"CLK": (3, 3), "D": (30, 3), "SE": (31, 3), "SI": (29, 3), "Q": (0, 3)}
