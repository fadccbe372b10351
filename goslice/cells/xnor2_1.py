"""xnor2_1: Y = !(A ^ B). Kit pin names (xnor2: A, B, Y).

Topology: static complementary CMOS, 10 transistors, the dual of xor2_1: a NAND2 makes
xn = !(A & B), then an OAI21 gives Y = !((A | B) & xn). Each stage is a restoring complementary
gate, so the output swings rail to rail whatever the supply; at the low supply (near or below Vt) a
pass-transistor or transmission-gate XNOR would lose a threshold or fight leakage with no restoring
stage behind it. At most two devices are in series in any network, as in nand2/nor2.

Layout: the mirror image of xor2_1 across the row (n and p roles swapped): NAND2 in the middle slots,
OAI21 around it, one slot empty in both rows; B's two gates share a poly bar, A's pads a met1 jumper in
the gate row; Y's left p drain a met1 jumper on track 5, n1 a met1 jumper on track 1; xn drops in li1
over the uncontacted NAND series node.
"""
FUNCTION = {"Y": "~(A ^ B)"}
CIRCUIT = """
.subckt goslice_sc_lv__xnor2_1 A B VGND VNB VPB VPWR Y
XMPXA xn A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
XMPXB xn B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
XMNXB nx B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XMNXA xn A nx VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XMPA Y A p1 VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
XMPB p1 B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
XMPX Y xn VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
XMNA n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XMNB n1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XMNX Y xn n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
.ends
"""
PLACE = {"n": "MNA MNB MNXB MNXA . MNX", "p": "MPA MPB MPXB MPXA . MPX"}
BARS = [(3, 5)]
ROUTES = {"Y": [["met1", (0, 5), (12, 5)], [(12, 1), (12, 5)]],
          "n1": [["met1", (2, 1), (10, 1)]],
          "xn": [[(6, 5), (6, 1), (8, 1)], [(8, 1), (8, 3), (11, 3)]],
          "A": [[(1, 3), (1, 2)], [(7, 3), (7, 2)], ["met1", (1, 2), (7, 2)]]}
# A's jumper runs on track 2, not over the gate row, so B's pad keeps met1 access for a router;
# thin met1 (min width, landing pads at the mcons) lets it sit one track from the other jumper
THIN_MET1 = True
PINS = {"A": (1, 3), "B": (3, 3), "Y": (12, 3)}
