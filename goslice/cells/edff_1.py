"""edff_1: enable flip-flop (as kit edfxtp_1): at the rising CLK edge Q <= D when DE = 1; DE = 0 holds Q.

28 transistors: the dff_1 core (22; see dff_1) plus a transmission-gate enable multiplexer: a DE inverter
(DE -> deb), TE passing D while DE = 1 and TH passing the slave's sb while DE = 0, both into dm, the input of the
master's TG T1. sb = !s has Q's polarity and is driven by the slave's forward inverter, so with DE = 0 the master
reloads the stored value every cycle (a static hold, no floating node). Devices: library sizes
(nfet_01v8_lvt W 0.5 L 0.15, pfet_01v8_lvt W 0.42 L 0.5).
Layout: dff_1's 14 gate slots unchanged (placement prefix), the multiplexer in 5 more; routes from
bench/stickroute.py, met1 jumpers at minimum width (THIN_MET1).
"""
from goslice.cells import _flop

FUNCTION = {}
CLOCK = "CLK"
NEXT = _flop.next_state(enable=True)
SEQUENCE = _flop.sequence(enable=True)
THIN_MET1 = True
CIRCUIT = _flop.flop("edff_1", enable=True)
PLACE = {"n": "NQ' NC1 . NS' NSF NT4 NT3 . NC2' NMF NT2 NT1 . NM . NTH NTE . NDE'",
         "p": "PQ' PC1 . PS . PT3 PT4 PSF PC2 . PT1 PT2 PMF PM . PTE PTH . PDE'"}
ROUTES = {
    "D": [[(30, 3), (30, 5)], [(34, 1), (34, 2)], ["met1", (30, 3), (34, 3), (34, 2)]],
    "DE": [[(33, 3), (35, 3)], ["met1", (35, 3), (37, 3)]],
    "Q": [[(0, 1), (0, 5)]],
    "clkn": [[(4, 1), (4, 5)], [(11, 2), (11, 3)], [(17, 2), (17, 3)], [(23, 2), (23, 3)], ["met1", (4, 2), (11, 2)], ["met1", (11, 2), (17, 2)], ["met1", (17, 2), (23, 2)]],
    "clkp": [[(13, 3), (13, 4)], [(16, 1), (16, 3)], [(18, 3), (18, 5)], [(21, 3), (21, 4)], ["met1", (16, 3), (18, 3)], ["met1", (16, 3), (15, 3), (15, 4), (13, 4)], ["met1", (18, 3), (19, 3), (19, 4), (21, 4)]],
    "deb": [[(31, 3), (31, 6)], [(31, 6), (35, 6)], [(35, 5), (35, 6)], [(35, 5), (36, 5)], [(36, 1), (36, 5)]],
    "dm": [[(24, 1), (25, 1)], [(31, 1), (32, 1)], [(32, 1), (32, 5)], ["met1", (20, 5), (22, 5), (22, 4), (28, 4), (28, 3), (29, 3), (29, 2), (32, 2)], ["met1", (31, 1), (25, 1)]],
    "m": [[(22, 1), (22, 5)], [(27, 2), (27, 3)], ["met1", (22, 1), (24, 1), (24, 2), (27, 2)]],
    "mb": [[(19, 1), (19, 6)], [(19, 6), (25, 6)], [(25, 3), (25, 6)], [(28, 1), (28, 5)], ["met1", (10, 5), (19, 5)], ["met1", (25, 5), (28, 5)], ["met1", (19, 1), (14, 1)]],
    "mf": [[(20, 1), (20, 3)], [(24, 3), (24, 5)], ["met1", (20, 3), (24, 3)]],
    "s": [[(1, 3), (1, 4)], [(7, 3), (7, 4)], [(12, 1), (12, 5)], ["met1", (12, 4), (7, 4)], ["met1", (7, 4), (1, 4)]],
    "sb": [[(6, 1), (6, 3)], [(8, 3), (8, 5)], [(8, 3), (9, 3)], [(8, 5), (9, 5)], [(9, 5), (9, 6)], [(9, 6), (15, 6)], [(15, 3), (15, 6)], [(29, 2), (29, 4)], [(29, 2), (30, 2)], [(30, 1), (30, 2)], ["met1", (6, 3), (9, 3)], ["met1", (15, 6), (29, 6), (29, 5), (34, 5)], ["met1", (34, 5), (34, 4), (29, 4)]],
    "sf": [[(10, 1), (10, 3)], [(14, 3), (14, 5)], ["met1", (10, 3), (14, 3)]],
}
PINS = {"CLK": (3, 3), "D": (30, 3), "DE": (33, 3), "Q": (0, 3)}
