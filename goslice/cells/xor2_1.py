"""xor2_1: X = A ^ B. Kit pin names (xor2: A, B, X).

Topology: static complementary CMOS, 10 transistors: a NOR2 makes xn = !(A | B), then an AOI21 gives
X = !((A & B) | xn). Every node is driven rail to rail by a complementary pair of networks, so the
output swing does not depend on threshold drops: at the low supply (a few hundred mV, near or below
Vt) a pass-transistor or transmission-gate XOR would lose a Vt or leak through off pass devices into a
load with no restoring stage, while here each stage restores the level and at most two devices are in
series (as in nand2/nor2). It is one stage deeper than a single-stage 12T XOR but needs no input
inverters.

Layout: NOR2 devices in the middle slots, the AOI21 devices on both sides; one slot empty in both rows
(no ordering of the five devices per row shares diffusion throughout). B's two gates are adjacent and
joined by a poly bar; A's two pads by li1 risers and a thin met1 jumper on track 4; X's n drain at the left by a met1
jumper on track 1; p1 by a met1 jumper on track 5; xn rises in li1 over the uncontacted NOR series node.
"""
FUNCTION = {"X": "A ^ B"}
CIRCUIT = """
.subckt goslice_sc_lv__xor2_1 A B VGND VNB VPB VPWR X
XMNXA xn A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XMNXB xn B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XMPXB px B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
XMPXA xn A px VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
XMNA X A n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XMNB n1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XMNX X xn VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XMPA p1 A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
XMPB p1 B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
XMPX X xn p1 VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
.ends
"""
PLACE = {"n": "MNA MNB MNXB MNXA . MNX", "p": "MPA MPB MPXB MPXA . MPX"}
BARS = [(3, 5)]
ROUTES = {"X": [["met1", (0, 1), (12, 1)], [(12, 1), (12, 5)]],
          "p1": [["met1", (2, 5), (10, 5)]],
          "xn": [[(6, 1), (6, 5), (8, 5)], [(8, 5), (8, 3), (11, 3)]],
          "A": [[(1, 3), (1, 4)], [(7, 3), (7, 4)], ["met1", (1, 4), (7, 4)]]}
# A's jumper runs on track 4, not over the gate row, so B's pad keeps met1 access for a router;
# thin met1 (min width, landing pads at the mcons) lets it sit one track from the other jumper
THIN_MET1 = True
PINS = {"A": (1, 3), "B": (3, 3), "X": (12, 3)}
