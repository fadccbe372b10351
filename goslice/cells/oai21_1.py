"""oai21_1: Y = !((A1 | A2) & B1). Kit pin names (o21ai).

Pull-down: A1 || A2 from VGND to n1, then B1 in series to Y; pull-up: A1, A2 in series (A1 at the
rail) in parallel with B1. The two n1 diffusions of the n row rise in li1 to the gate row and are
joined there by a met1 jumper; the Y drains (n row right, p row middle) by a met1 L.
"""
FUNCTION = {"Y": "~((A1 | A2) & B1)"}
CIRCUIT = """
.subckt goslice_sc_lv__oai21_1 A1 A2 B1 VGND VNB VPB VPWR Y
XMNA1 n1 A1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XMNA2 n1 A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XMNB1 Y B1 n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XMPA1 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
XMPA2 Y A2 p1 VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
XMPB1 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
.ends
"""
PLACE = {"n": "MNA1' MNA2 MNB1", "p": "MPA1 MPA2 MPB1"}
ROUTES = {"n1": [["met1", (0, 1), (4, 1)]],     # jumpers stay off the input pads: met1 access to A1, A2
          "Y": [[(6, 1), (6, 3)], [(4, 4), (4, 5)], ["met1", (6, 3), (6, 5), (4, 5)]]}
PINS = {"A1": (1, 3), "A2": (3, 3), "B1": (5, 3), "Y": (6, 3)}
