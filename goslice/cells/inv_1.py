"""inv_1: Y = !A. Minimum inverter.

Sizing (issue 2), the same devices in every cell: nfet_01v8_lvt W 0.5 L 0.15 (the widest nMOS the row
template allows) and pfet_01v8_lvt W 0.42 L 0.5.
- Switching point at 0.4 V with a DC sweep of the schematic: L 0.5 LVT pull-up gives 0.29 V (tt 27 C) /
  0.24 V (ss -40 C); L 0.35 gave 0.33/0.28 V, the standard-Vt pfet_01v8 (W 1.0) 0.08/0.19 V.
- Width: at 125 C the off pull-ups' leakage sets the low level of stacked pull-downs. nand2 with A=B=1,
  tt 125 C, 0.40 V: Y = 61 mV with pFET W 0.65, 22 mV with W 0.42 (10 % of VDD is the stated limit);
  the high level at ss -40 C, 0.35 V stays at 0.3499 V. So the minimum width.
"""

FUNCTION = {"Y": "~A"}
CIRCUIT = """
.subckt goslice_sc_lv__inv_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
.ends
"""
PLACE = {"n": "MN", "p": "MP"}
ROUTES = {"Y": [[(2, 1), (2, 5)]]}
PINS = {"A": (1, 3), "Y": (2, 3)}
