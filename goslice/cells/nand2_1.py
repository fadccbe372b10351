"""nand2_1: Y = !(A & B). Series nfet_01v8_lvt pull-down (B at the rail), parallel LVT pull-ups."""
FUNCTION = {"Y": "~(A & B)"}
CIRCUIT = """
.subckt goslice_sc_lv__nand2_1 A B VGND VNB VPB VPWR Y
XMNB nint B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XMNA Y A nint VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
.ends
"""
PLACE = {"n": "MNB MNA", "p": "MPB MPA"}
ROUTES = {"Y": [[(2, 5), (2, 1), (4, 1)]]}
PINS = {"A": (3, 3), "B": (1, 3), "Y": (2, 3)}
