"""aoi21_1: Y = !((A1 & A2) | B1). Kit pin names (a21oi).

Pull-down: A1, A2 in series (A2 at the rail) in parallel with B1; pull-up: A1 || A2 from VPWR to p1,
then B1 in series to Y. The two Y drains of the n row (outer columns) are joined by a met1 jumper,
the two p1 diffusions of the p row by li1 drops to the gate row and a met1 jumper there.
"""
FUNCTION = {"Y": "~((A1 & A2) | B1)"}
CIRCUIT = """
.subckt goslice_sc_lv__aoi21_1 A1 A2 B1 VGND VNB VPB VPWR Y
XMNA1 Y A1 n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XMNA2 n1 A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XMNB1 Y B1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XMPA1 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
XMPA2 p1 A2 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
XMPB1 Y B1 p1 VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
.ends
"""
PLACE = {"n": "MNA1 MNA2 MNB1", "p": "MPA1' MPA2 MPB1"}
ROUTES = {"Y": [["met1", (0, 1), (6, 1)], [(6, 1), (6, 5)]],
          "p1": [["met1", (0, 5), (4, 5)]]}      # jumpers stay off the gate row: input pads keep met1 access
PINS = {"A1": (1, 3), "A2": (3, 3), "B1": (5, 3), "Y": (6, 3)}
