"""sedff_1: scan flip-flop with enable (as kit sedfxtp_1): at the rising CLK edge Q <= SI when SE = 1, else
D when DE = 1, else Q (hold).

34 transistors: the dff_1 core (22; see dff_1), the enable multiplexer of edff_1 (DE inverter, TE passes D while
DE = 1, TH passes the slave's sb while DE = 0, into dd) and the scan multiplexer of sdff_1 (SE inverter, TD
passes dd while SE = 0, TS passes SI while SE = 1, into dm, the input of the master's TG T1). Scan has
priority over the enable, as in the kit cell. Devices: library sizes (nfet_01v8_lvt W 0.5 L 0.15,
pfet_01v8_lvt W 0.42 L 0.5).
Layout: sdff_1's 19 gate slots unchanged (placement prefix), the enable multiplexer in 4 more; routes from
bench/stickroute.py, met1 jumpers at minimum width (THIN_MET1).
"""
from goslice.cells import _flop

FUNCTION = {}
CLOCK = "CLK"
NEXT = _flop.next_state(scan=True, enable=True)
SEQUENCE = _flop.sequence(scan=True, enable=True)
THIN_MET1 = True
CIRCUIT = _flop.flop("sedff_1", scan=True, enable=True)
PLACE = {"n": "NQ' NC1 . NS' NSF NT4 NT3 . NC2' NMF NT2 NT1 . NM . NTS NTD . NSE' NDE . NTE NTH",
         "p": "PQ' PC1 . PS . PT3 PT4 PSF PC2 . PT1 PT2 PMF PM . PTD PTS . PSE' PDE . PTH PTE"}
ROUTES = {
    "D": [[(41, 1), (41, 4)], [(41, 1), (42, 1)], [(46, 4), (46, 5)], ["met1", (41, 4), (46, 4)]],
    "DE": [[(39, 2), (39, 3)], [(43, 2), (43, 3)], ["met1", (39, 2), (43, 2)]],
    "Q": [[(0, 1), (0, 5)]],
    "SE": [[(31, 3), (31, 4)], [(37, 3), (37, 4)], ["met1", (31, 4), (37, 4)]],
    "SI": [[(29, 1), (29, 6)], [(29, 1), (30, 1)], [(29, 6), (34, 6)], [(34, 5), (34, 6)]],
    "clkn": [[(4, 1), (4, 6)], [(11, 1), (11, 3)], [(17, 1), (17, 6)], [(23, 1), (23, 3)], ["met1", (4, 6), (17, 6)], ["met1", (17, 1), (11, 1)], ["met1", (17, 1), (23, 1)]],
    "clkp": [[(16, 1), (16, 3)], [(18, 3), (18, 5)], [(18, 5), (19, 5)], [(19, 5), (19, 6)], [(19, 6), (21, 6)], [(21, 3), (21, 6)], ["met1", (16, 3), (13, 3)], ["met1", (16, 3), (18, 3)]],
    "dd": [[(30, 3), (30, 5)], [(34, 1), (34, 2)], [(34, 1), (35, 1)], [(44, 1), (44, 5)], ["met1", (30, 3), (34, 3), (34, 2)], ["met1", (35, 1), (44, 1)]],
    "deb": [[(40, 1), (40, 5)], [(40, 5), (41, 5)], [(41, 5), (41, 6)], [(41, 6), (45, 6)], [(45, 3), (45, 6)]],
    "dm": [[(32, 1), (32, 5)], ["met1", (20, 5), (32, 5)], ["met1", (32, 1), (24, 1)]],
    "m": [[(22, 1), (22, 5)], ["met1", (22, 3), (27, 3)]],
    "mb": [[(10, 3), (10, 5)], [(14, 1), (14, 2)], [(19, 2), (19, 3)], [(25, 2), (25, 3)], [(28, 1), (28, 5)], ["met1", (10, 3), (12, 3), (12, 2), (14, 2)], ["met1", (14, 2), (19, 2)], ["met1", (19, 2), (25, 2)], ["met1", (25, 2), (28, 2)]],
    "mf": [[(20, 1), (20, 3)], [(24, 4), (24, 5)], ["met1", (20, 3), (21, 3), (21, 4), (24, 4)]],
    "s": [[(1, 2), (1, 3)], [(7, 2), (7, 6)], [(7, 6), (11, 6)], [(11, 5), (11, 6)], [(11, 5), (12, 5)], [(12, 1), (12, 5)], ["met1", (7, 2), (1, 2)]],
    "sb": [[(5, 1), (5, 5)], [(5, 1), (6, 1)], [(8, 5), (9, 5)], [(9, 3), (9, 5)], [(15, 3), (15, 5)], [(42, 3), (42, 5)], [(45, 1), (46, 1)], ["met1", (5, 5), (8, 5)], ["met1", (9, 5), (15, 5)], ["met1", (15, 5), (19, 5), (19, 6), (42, 6), (42, 5)], ["met1", (42, 3), (45, 3), (45, 1)]],
    "seb": [[(33, 3), (36, 3)], [(36, 1), (36, 5)]],
    "sf": [[(9, 1), (10, 1)], [(14, 4), (14, 5)], ["met1", (9, 1), (9, 4), (14, 4)]],
}
PINS = {"CLK": (3, 3), "D": (41, 3), "DE": (39, 3), "SE": (31, 3), "SI": (29, 3), "Q": (0, 3)}
