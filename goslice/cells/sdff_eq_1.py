"""sdff_eq_1: sdff_1 with the feedback equalizer at the flop's data input (the paper's equalized flip-flop);
34 transistors = sdff_1 (28) + 6.

Equalizer, between the scan multiplexer's output dm and the master's TG T1: a variable-threshold inverter,
feed-forward NE1/PE1 (gate dm, output e), and two control stacks, NE2 (gate dm) + NE3 (gate sf) to VGND and
PE2 (gate dm) + PE3 (gate sf) to VPWR. sf = !Q comes from the slave's feedback inverter. After a stored 0
(sf = 1) NE2/NE3 add pull-down and the data input switches at a lower voltage; after a stored 1 (sf = 0)
PE2/PE3 add pull-up and it switches higher: the transition away from the stored value, the one the next edge
has to catch, is driven by two paths. The equalizer inverts, so the slave copies mf instead of mb (T3) and
Q stays = D; the equalizer's control comes from the static inverter output sf, not from the stored node s.

Sizing, by DC and transient sweeps at 0.40 V, tt, -40/27/125 C (row widths are fixed at n W 0.5, p W 0.42,
so the channel length is the knob): NE1 L 0.15, PE1 L 0.60, NE2/NE3 L 0.35, PE2/PE3 L 0.50.
- PE1 at L 0.60 (about the longest the column pitch allows) lowers the feed-forward switching point from
  0.30 V (library inverter, 75 % of VDD: the LVT pFET is the stronger device) to 0.28 V, leaving room for the
  upward shift.
- Control nFETs at L 0.35, not 0.15: in this kit the short nFET is the weaker (reverse short-channel effect);
  L 0.35 gives about -25 mV of downward shift where L 0.15 gave -11 mV.
- Control pFETs at L 0.50: L 0.35 gave +60 mV and put the switching point after a stored 1 at 0.36-0.39 V
  (90-98 % of VDD): a high input 10 % below VDD would sit at the threshold, and in the transient the output
  moved before the input reached VDD/2 (negative delay), the over-equalization the paper warns of (glitches).
  The chosen sizes are the strongest feedback that keeps both shifted switching points within 15-85 % of VDD
  at all three temperatures.
- Speed (D driven by a library inverter, 1 fF + inverter load on e): the slower transition (rising D after a
  stored 0) takes 59 ns instead of 119 ns through a plain library inverter at 27 C (0.62 us instead of 2.08 us
  at -40 C); the other one (falling D after a stored 1) is slower than through the plain inverter because of
  PE1's length (44 vs 36 ns at 27 C, 1.16 vs 0.77 us at -40 C); the slower of the two still improves 2.0x at
  27 C, 1.8x at -40 C and 1.4x at 125 C. Transitions back to the stored value within one cycle (a glitch on D)
  are slower (unfavoured): 82/153 ns at 27 C.
Measured on the extracted layout (goslice.flops, tt, 0.40 V), the data input's switching point against the
feed-forward pair's own (264/283/308 mV): after a stored 0 -17/-24/-18 mV, after a stored 1 +27/+23/+29 mV at
-40/27/125 C, clock high after the capture edge (python -m pytest tests/cases/test_07_flops.py -k threshold). PROBES labels the equalizer output e for that measurement.
Layout: sdff_1's 19 gate slots unchanged (placement prefix), the equalizer in 4 more; routes from
bench/stickroute.py, met1 jumpers at minimum width (THIN_MET1).
"""
from goslice.cells import _flop

FUNCTION = {}
CLOCK = "CLK"
NEXT = _flop.next_state(scan=True)
SEQUENCE = _flop.sequence(scan=True)
THIN_MET1 = True
CIRCUIT = _flop.flop("sdff_eq_1", scan=True, eq=True)
PLACE = {"n": "NQ' NC1 . NS' NSF NT4 NT3 . NC2' NMF NT2 NT1 . NM . NTS NTD . NSE' NE1 NE3 NE2 .",
         "p": "PQ' PC1 . PS . PT3 PT4 PSF PC2 . PT1 PT2 PMF PM . PTD PTS . PSE' PE1 PE3 . PE2'"}
ROUTES = {
    "D": [[(30, 3), (30, 5)], [(34, 1), (34, 2)], ["met1", (30, 3), (31, 3), (31, 2), (34, 2)]],
    "Q": [[(0, 1), (0, 5)]],
    "SE": [[(31, 3), (31, 4)], [(37, 3), (37, 4)], ["met1", (31, 4), (37, 4)]],
    "SI": [[(29, 1), (29, 6)], [(29, 1), (30, 1)], [(29, 6), (34, 6)], [(34, 5), (34, 6)]],
    "clkn": [[(4, 1), (4, 5)], [(11, 3), (11, 4)], [(17, 2), (17, 5)], ["met1", (4, 4), (11, 4)], ["met1", (11, 4), (15, 4), (15, 5), (17, 5)], ["met1", (17, 2), (21, 2), (21, 3), (23, 3)]],
    "clkp": [[(13, 2), (13, 3)], [(16, 1), (16, 2)], [(18, 4), (18, 5)], [(21, 3), (21, 4)], ["met1", (16, 2), (13, 2)], ["met1", (16, 2), (16, 4), (18, 4)], ["met1", (18, 4), (21, 4)]],
    "dm": [[(32, 1), (32, 5)], [(43, 3), (45, 3)], ["met1", (32, 3), (39, 3)], ["met1", (39, 3), (43, 3)]],
    "e": [[(40, 1), (40, 5)], ["met1", (20, 5), (40, 5)], ["met1", (40, 1), (24, 1)]],
    "m": [[(22, 1), (22, 5)], [(27, 3), (27, 4)], ["met1", (22, 4), (27, 4)]],
    "mb": [[(19, 3), (19, 6)], [(19, 6), (25, 6)], [(25, 3), (25, 6)], [(28, 1), (28, 5)], ["met1", (28, 3), (25, 3)]],
    "mf": [[(10, 3), (10, 5)], [(24, 3), (24, 5)], ["met1", (10, 3), (11, 3), (11, 1), (14, 1)], ["met1", (14, 1), (20, 1)], ["met1", (20, 1), (22, 1), (22, 2), (24, 2), (24, 3)]],
    "pe": [[(42, 5), (44, 5)]],
    "s": [[(1, 2), (1, 3)], [(7, 2), (7, 5)], [(12, 1), (12, 5)], ["met1", (12, 5), (7, 5)], ["met1", (7, 2), (1, 2)]],
    "sb": [[(6, 1), (6, 3)], [(8, 3), (8, 5)], [(8, 3), (9, 3)], [(8, 5), (9, 5)], [(9, 5), (9, 6)], [(9, 6), (15, 6)], [(15, 3), (15, 6)], ["met1", (6, 3), (9, 3)]],
    "seb": [[(33, 3), (36, 3)], [(36, 1), (36, 5)]],
    "sf": [[(5, 1), (5, 6)], [(13, 5), (14, 5)], [(41, 3), (41, 6)], ["met1", (10, 1), (5, 1)], ["met1", (5, 6), (13, 6), (13, 5)], ["met1", (14, 5), (14, 6), (41, 6)]],
}
PINS = {"CLK": (3, 3), "D": (30, 3), "SE": (31, 3), "SI": (29, 3), "Q": (0, 3)}
PROBES = {'e': (24, 1)}
