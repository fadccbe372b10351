"""buf_2: X = A. Input inverter (one finger) driving a two-finger output inverter.
The internal node a_n crosses the input's poly contact on a short met1 jumper on p track 5 (off the gate
row, so the router keeps met1 access to A)."""
FUNCTION = {"X": "A"}
CIRCUIT = """
.subckt goslice_sc_lv__buf_2 A VGND VNB VPB VPWR X
XMN0 a_n A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XMP0 a_n A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
XMN1 X a_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XMN2 X a_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XMP1 X a_n VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
XMP2 X a_n VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
.ends
"""
PLACE = {"n": "MN1 MN2 MN0", "p": "MP1 MP2 MP0"}
BARS = [(3, 1)]
ROUTES = {"X": [[(2, 1), (2, 5)]], "a_n": [[(6, 1), (6, 5)], [(3, 3), (3, 5)], ["met1", (6, 5), (3, 5)]]}
PINS = {"A": (5, 3), "X": (2, 3)}
