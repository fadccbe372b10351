"""nor2_1: Y = !(A | B). Parallel nfet_01v8_lvt pull-downs, series LVT pull-ups (B at the rail)."""
FUNCTION = {"Y": "~(A | B)"}
CIRCUIT = """
.subckt goslice_sc_lv__nor2_1 A B VGND VNB VPB VPWR Y
XMNB Y B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XMPB pint B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
XMPA Y A pint VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
.ends
"""
PLACE = {"n": "MNB MNA", "p": "MPB MPA"}
ROUTES = {"Y": [[(2, 1), (2, 5), (4, 5)]]}
PINS = {"A": (3, 3), "B": (1, 3), "Y": (2, 3)}
