"""conb_1: constant cell, HI = 1 and LO = 0, as a cross-coupled transistor tie (no pin touches a rail).
The nfet (gate HI) holds LO low; the pfet (gate LO) holds HI high. Checked by a DC test."""
FUNCTION = {"HI": 1, "LO": 0}
CIRCUIT = """
.subckt goslice_sc_lv__conb_1 HI LO VGND VNB VPB VPWR
XMN LO HI VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XMP HI LO VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
.ends
"""
PLACE = {"n": "MN .", "p": ". MP'"}
ROUTES = {"LO": [[(2, 1), (2, 2), (3, 2), (3, 3)]], "HI": [[(2, 5), (2, 4), (1, 4), (1, 3)]]}
PINS = {"HI": (1, 3), "LO": (3, 3)}
