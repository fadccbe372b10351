"""edff_eq_1: edff_1 with the feedback equalizer at the flop's data input; 34 transistors = edff_1 (28) + 6.

The equalizer (six devices: feed-forward NE1/PE1, control stacks NE2+NE3 and PE2+PE3 gated from sf = !Q) sits
between the enable multiplexer's output dm and the master's TG T1, with the sizes and the reasons given in
sdff_eq_1 (NE1 L 0.15, PE1 L 0.60, NE2/NE3 L 0.35, PE2/PE3 L 0.50): after a stored 0 the data input switches
lower, after a stored 1 higher. The equalizer inverts, so the slave copies mf (T3) and Q stays = D.
Hold (DE = 0): TH feeds the master's mb back into dm. With the inverting equalizer mb has Q's polarity, and
while CLK = 0 the open master with the multiplexer and the equalizer forms a static latch (mb -> TH -> equalizer
-> T1 -> m -> M -> mb, two inversions) holding the value captured at the last edge, which the slave holds too.
mb sits next to the equalizer and T1 (the slave's sb, used by edff_1, would cross the whole cell).
Measured on the extracted layout (goslice.flops, tt, 0.40 V), the data input's switching point against the
feed-forward pair's own (264/283/308 mV): after a stored 0 -17/-24/-18 mV, after a stored 1 +27/+23/+28 mV at
-40/27/125 C, clock high after the capture edge (python -m pytest tests/cases/test_07_flops.py -k threshold). PROBES labels the equalizer output e for that measurement.
Layout: dff_1's 14 gate slots unchanged (placement prefix), the enable multiplexer and the equalizer in 9 more;
routes from bench/stickroute.py, met1 jumpers at minimum width (THIN_MET1).
"""
from goslice.cells import _flop

FUNCTION = {}
CLOCK = "CLK"
NEXT = _flop.next_state(enable=True)
SEQUENCE = _flop.sequence(enable=True)
THIN_MET1 = True
CIRCUIT = _flop.flop("edff_eq_1", enable=True, eq=True)
PLACE = {"n": "NQ' NC1 . NS' NSF NT4 NT3 . NC2' NMF NT2 NT1 . NM . NTE NTH . NDE' NE1 NE3 NE2 .",
         "p": "PQ' PC1 . PS . PT3 PT4 PSF PC2 . PT1 PT2 PMF PM . PTH PTE . PDE' PE1 PE3 . PE2'"}
ROUTES = {
    "D": [[(29, 1), (29, 6)], [(29, 1), (30, 1)], [(29, 6), (34, 6)], [(34, 5), (34, 6)]],
    "DE": [[(31, 3), (31, 5)], [(37, 3), (37, 5)], ["met1", (31, 5), (37, 5)]],
    "Q": [[(0, 1), (0, 5)]],
    "clkn": [[(4, 1), (4, 5)], [(11, 3), (11, 5)], ["met1", (4, 5), (11, 5)], ["met1", (11, 3), (17, 3)], ["met1", (17, 3), (23, 3)]],
    "clkp": [[(13, 2), (13, 4)], [(16, 1), (16, 2)], [(18, 4), (18, 5)], [(21, 2), (21, 3)], ["met1", (16, 2), (21, 2)], ["met1", (16, 2), (13, 2)], ["met1", (13, 4), (18, 4)]],
    "deb": [[(33, 3), (36, 3)], [(36, 1), (36, 5)]],
    "dm": [[(32, 1), (32, 5)], [(43, 3), (45, 3)], ["met1", (32, 3), (39, 3)], ["met1", (39, 3), (43, 3)]],
    "e": [[(20, 5), (21, 5)], [(40, 1), (40, 6)], ["met1", (21, 5), (21, 6), (40, 6)], ["met1", (40, 2), (26, 2), (26, 1), (24, 1)]],
    "m": [[(22, 1), (22, 5)], [(27, 3), (27, 5)], ["met1", (22, 5), (27, 5)]],
    "mb": [[(19, 3), (19, 6)], [(19, 6), (25, 6)], [(25, 3), (25, 6)], [(28, 1), (28, 5)], ["met1", (28, 5), (30, 5)], ["met1", (28, 3), (25, 3)], ["met1", (28, 1), (34, 1)]],
    "mf": [[(10, 3), (10, 5)], [(24, 3), (24, 5)], ["met1", (10, 3), (10, 2), (11, 2), (11, 1), (14, 1)], ["met1", (14, 1), (20, 1)], ["met1", (20, 1), (22, 1), (22, 2), (24, 2), (24, 3)]],
    "pe": [[(42, 5), (44, 5)]],
    "s": [[(1, 3), (1, 4)], [(7, 3), (7, 4)], [(12, 1), (12, 5)], ["met1", (12, 4), (7, 4)], ["met1", (7, 4), (1, 4)]],
    "sb": [[(6, 1), (6, 3)], [(8, 3), (8, 5)], [(8, 3), (9, 3)], [(8, 5), (9, 5)], [(9, 5), (9, 6)], [(9, 6), (15, 6)], [(15, 3), (15, 6)], ["met1", (6, 3), (9, 3)]],
    "sf": [[(5, 1), (5, 6)], [(41, 3), (41, 4)], ["met1", (10, 1), (5, 1)], ["met1", (5, 6), (14, 6), (14, 5)], ["met1", (14, 5), (15, 5), (15, 6), (19, 6), (19, 4), (41, 4)]],
}
PINS = {"CLK": (3, 3), "D": (29, 3), "DE": (31, 3), "Q": (0, 3)}
PROBES = {'e': (24, 1)}
