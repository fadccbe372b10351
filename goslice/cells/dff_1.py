"""dff_1: positive-edge master-slave D flip-flop (as kit dfxtp_1), 22 transistors: seven inverters and four
transmission gates (the classic flop the equalization paper starts from).

Clock: CLK -> clkn -> clkp, two inverters, so every transmission gate sees two buffered phases with sharp,
equal edges (with a TG gated straight from the CLK pin a slow CLK edge lets data race from master into slave).
Master: T1 passes D to m while CLK = 0; M (m -> mb), MF (mb -> mf); T2 closes the loop mf -> m while CLK = 1.
Slave: T3 passes mb to s while CLK = 1; S (s -> sb), SF (sb -> sf); T4 closes the loop sf -> s while CLK = 0.
Output inverter Q = !s (the pin never loads the stored node). Setup ~ 3 t_inv + t_TG, clock-to-Q ~ t_TG + t_inv.
All transmission gates are ratioless (feedback opened while the loop is written).
Devices: the library's nfet_01v8_lvt W 0.5 L 0.15 and pfet_01v8_lvt W 0.42 L 0.5.
Layout: 14 gate slots, the fewest the generator allows for this netlist (five dead-end S/D nets need three
diffusion runs per row, and a TG's n and p devices need gate columns of opposite phase); a gate column holds
the nMOS of one TG and the pMOS of another TG of the same phase. Placement and routes from
bench/stickroute.py; met1 jumpers at minimum width (THIN_MET1).
"""
from goslice.cells import _flop

FUNCTION = {}
CLOCK = "CLK"
NEXT = _flop.next_state()
SEQUENCE = _flop.sequence()
CIRCUIT = _flop.flop("dff_1")
THIN_MET1 = True
PLACE = {"n": "NQ' NC1 . NS' NSF NT4 NT3 . NC2' NMF NT2 NT1 . NM",
         "p": "PQ' PC1 . PS . PT3 PT4 PSF PC2 . PT1 PT2 PMF PM"}
ROUTES = {
    "D": [[(20, 4), (20, 5)], [(24, 1), (24, 2)], ["met1", (20, 4), (21, 4), (21, 2), (24, 2)]],
    "Q": [[(0, 1), (0, 5)]],
    "clkn": [[(4, 1), (4, 6)], [(11, 1), (11, 3)], [(17, 1), (17, 6)], [(23, 3), (23, 6)], ["met1", (4, 6), (17, 6)], ["met1", (17, 6), (23, 6)], ["met1", (17, 1), (11, 1)]],
    "clkp": [[(16, 1), (16, 3)], [(18, 3), (18, 6)], [(18, 6), (21, 6)], [(21, 3), (21, 6)], ["met1", (16, 3), (13, 3)], ["met1", (16, 3), (18, 3)]],
    "m": [[(22, 1), (22, 5)], ["met1", (22, 3), (27, 3)]],
    "mb": [[(10, 3), (10, 5)], [(14, 1), (14, 2)], [(19, 2), (19, 4)], [(25, 3), (25, 5)], [(27, 5), (28, 5)], [(28, 1), (28, 5)], ["met1", (10, 3), (12, 3), (12, 2), (14, 2)], ["met1", (14, 2), (19, 2)], ["met1", (19, 4), (19, 5), (25, 5)], ["met1", (25, 5), (27, 5)]],
    "mf": [[(20, 1), (21, 1)], [(24, 4), (24, 5)], ["met1", (21, 1), (26, 1), (26, 2), (28, 2), (28, 4), (24, 4)]],
    "s": [[(1, 3), (1, 4)], [(7, 3), (7, 6)], [(7, 6), (11, 6)], [(11, 5), (11, 6)], [(11, 5), (12, 5)], [(12, 1), (12, 5)], ["met1", (7, 4), (1, 4)]],
    "sb": [[(6, 1), (6, 2)], [(8, 3), (8, 5)], [(8, 3), (9, 3)], [(15, 3), (15, 5)], ["met1", (6, 2), (8, 2), (8, 3)], ["met1", (8, 5), (15, 5)]],
    "sf": [[(14, 4), (14, 5)], ["met1", (10, 1), (9, 1), (9, 4), (14, 4)]],
}
PINS = {"CLK": (3, 3), "D": (20, 5), "Q": (0, 3)}
