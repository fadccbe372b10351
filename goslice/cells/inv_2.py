"""inv_2: Y = !A. Two inv_1 fingers sharing the output; gates joined by a poly bar."""
FUNCTION = {"Y": "~A"}
CIRCUIT = """
.subckt goslice_sc_lv__inv_2 A VGND VNB VPB VPWR Y
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XMN2 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
XMP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
.ends
"""
PLACE = {"n": "MN1 MN2", "p": "MP1 MP2"}
BARS = [(1, 3)]
ROUTES = {"Y": [[(2, 1), (2, 5)]]}
PINS = {"A": (1, 3), "Y": (2, 3)}
