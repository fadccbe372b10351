"""inv_1: Y = !A. Minimum inverter.

Sizing (issue 2): nfet_01v8_lvt W 0.5 L 0.15 against pfet_01v8_lvt W 0.65 L 0.5. At 0.4 V the
switching point is 0.29 V (tt, 27 C) and 0.24 V (ss, -40 C) in a DC sweep; with L 0.35 it was
0.33/0.28 V and with the standard-Vt pfet_01v8 (W 1.0) 0.08/0.19 V, so the long LVT pull-up is the
most balanced choice at low supply.
"""
FUNCTION = {"Y": "~A"}
CIRCUIT = """
.subckt goslice_sc_lv__inv_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.5
.ends
"""
PLACE = {"n": "MN", "p": "MP"}
ROUTES = {"Y": [[(2, 1), (2, 5)]]}
PINS = {"A": (1, 3), "Y": (2, 3)}
