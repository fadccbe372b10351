"""inv_4: Y = !A. Four inv_1 fingers; gates joined by a poly bar, outputs joined in the gate row."""
FUNCTION = {"Y": "~A"}
CIRCUIT = """
.subckt goslice_sc_lv__inv_4 A VGND VNB VPB VPWR Y
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XMN2 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XMN3 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XMN4 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
XMP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
XMP3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
XMP4 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
.ends
"""
PLACE = {"n": "MN1 MN2 MN3 MN4", "p": "MP1 MP2 MP3 MP4"}
BARS = [(1, 7)]
ROUTES = {"Y": [[(2, 1), (2, 5)], [(6, 1), (6, 5)], [(2, 3), (6, 3)]]}
PINS = {"A": (1, 3), "Y": (4, 3)}
