"""sedff_2: sedff_1 with doubled output drive: two output inverters (Q and Q2 devices) in parallel from the
slave node s; everything else as sedff_1 (36 transistors).

Layout: sedff_1's placement and routes shifted by one gate slot, the second output inverter in the new first
slot, sharing Q and the rails with the first; the two gates (both s) joined by a poly bar.
"""
FUNCTION = {}
CLOCK = "CLK"
NEXT = {"Q": "(SE & SI) | (~SE & ((DE & D) | (~DE & Q)))"}
SEQUENCE = [{"SE": 0, "DE": 1, "D": 1, "SI": 0}, {"DE": 0, "D": 0}, {"SE": 1, "SI": 0, "DE": 0, "D": 1},
            {"SE": 1, "SI": 1, "D": 0, "DE": 1}, {"SE": 0, "DE": 1, "D": 0, "SI": 1},
            {"DE": 0, "D": 1, "SI": 1}, {"SE": 1, "SI": 1, "DE": 0, "D": 0}, {"SE": 0, "DE": 1, "D": 1, "SI": 0},
            {"D": 0, "SI": 1}]
THIN_MET1 = True
CIRCUIT = """
.subckt goslice_sc_lv__sedff_2 CLK D DE SE SI VGND VNB VPB VPWR Q
XNDE deb DE VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XPDE deb DE VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
XNTE dd DE D VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XPTE dd deb D VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
XNTH dd deb sb VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XPTH dd DE sb VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
XNSE seb SE VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XPSE seb SE VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
XNTD dm seb dd VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XPTD dm SE dd VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
XNTS dm SE SI VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XPTS dm seb SI VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
XNC1 clkn CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XPC1 clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
XNC2 clkp clkn VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XPC2 clkp clkn VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
XNT1 m clkn dm VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XPT1 m clkp dm VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
XNM mb m VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XPM mb m VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
XNMF mf mb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XPMF mf mb VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
XNT2 m clkp mf VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XPT2 m clkn mf VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
XNT3 s clkp mb VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XPT3 s clkn mb VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
XNS sb s VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XPS sb s VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
XNSF sf sb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XPSF sf sb VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
XNT4 s clkn sf VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XPT4 s clkp sf VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
XNQ Q s VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XPQ Q s VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
XNQ2 Q s VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XPQ2 Q s VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
.ends
"""
PLACE = {"n": "NQ2 NQ NC1 . NS' NSF NT4 NT3 . NC2' NMF NT2 NT1 . NM . NTS NTD . NSE' NDE . NTE NTH",
         "p": "PQ2 PQ PC1 . PS . PT3 PT4 PSF PC2 . PT1 PT2 PMF PM . PTD PTS . PSE' PDE . PTH PTE"}
BARS = [(3, 1)]
ROUTES = {
    "D": [[(43, 1), (43, 4)], [(43, 1), (44, 1)], [(48, 4), (48, 5)], ["met1", (43, 4), (48, 4)]],
    "DE": [[(41, 2), (41, 3)], [(45, 2), (45, 3)], ["met1", (41, 2), (45, 2)]],
    "Q": [[(2, 1), (2, 5)]],
    "SE": [[(33, 3), (33, 4)], [(39, 3), (39, 4)], ["met1", (33, 4), (39, 4)]],
    "SI": [[(31, 1), (31, 6)], [(31, 1), (32, 1)], [(31, 6), (36, 6)], [(36, 5), (36, 6)]],
    "clkn": [[(6, 1), (6, 6)], [(13, 1), (13, 3)], [(19, 1), (19, 6)], [(25, 1), (25, 3)], ["met1", (6, 6), (19, 6)], ["met1", (19, 1), (13, 1)], ["met1", (19, 1), (25, 1)]],
    "clkp": [[(18, 1), (18, 3)], [(20, 3), (20, 5)], [(20, 5), (21, 5)], [(21, 5), (21, 6)], [(21, 6), (23, 6)], [(23, 3), (23, 6)], ["met1", (18, 3), (15, 3)], ["met1", (18, 3), (20, 3)]],
    "dd": [[(32, 3), (32, 5)], [(36, 1), (36, 2)], [(36, 1), (37, 1)], [(46, 1), (46, 5)], ["met1", (32, 3), (36, 3), (36, 2)], ["met1", (37, 1), (46, 1)]],
    "deb": [[(42, 1), (42, 5)], [(42, 5), (43, 5)], [(43, 5), (43, 6)], [(43, 6), (47, 6)], [(47, 3), (47, 6)]],
    "dm": [[(34, 1), (34, 5)], ["met1", (22, 5), (34, 5)], ["met1", (34, 1), (26, 1)]],
    "m": [[(24, 1), (24, 5)], ["met1", (24, 3), (29, 3)]],
    "mb": [[(12, 3), (12, 5)], [(16, 1), (16, 2)], [(21, 2), (21, 3)], [(27, 2), (27, 3)], [(30, 1), (30, 5)], ["met1", (12, 3), (14, 3), (14, 2), (16, 2)], ["met1", (16, 2), (21, 2)], ["met1", (21, 2), (27, 2)], ["met1", (27, 2), (30, 2)]],
    "mf": [[(22, 1), (22, 3)], [(26, 4), (26, 5)], ["met1", (22, 3), (23, 3), (23, 4), (26, 4)]],
    "s": [[(9, 3), (9, 6)], [(9, 6), (13, 6)], [(13, 5), (13, 6)], [(13, 5), (14, 5)], [(14, 1), (14, 5)], ["met1", (9, 3), (3, 3)]],
    "sb": [[(7, 1), (7, 5)], [(7, 1), (8, 1)], [(10, 5), (11, 5)], [(11, 3), (11, 5)], [(17, 3), (17, 5)], [(44, 3), (44, 5)], [(47, 1), (48, 1)], ["met1", (7, 5), (10, 5)], ["met1", (11, 5), (17, 5)], ["met1", (17, 5), (21, 5), (21, 6), (44, 6), (44, 5)], ["met1", (44, 3), (47, 3), (47, 1)]],
    "seb": [[(35, 3), (38, 3)], [(38, 1), (38, 5)]],
    "sf": [[(11, 1), (12, 1)], [(16, 4), (16, 5)], ["met1", (11, 1), (11, 4), (16, 4)]],
}
PINS = {"CLK": (5, 3), "D": (43, 3), "DE": (41, 3), "SE": (33, 3), "SI": (31, 3), "Q": (2, 3)}
