"""fill_1: filler, 1 site(s): rails, nwell and the row template only. Checked by a DC test (rails not shorted)."""
FUNCTION = {}
CIRCUIT = """
.subckt goslice_sc_lv__fill_1 VGND VNB VPB VPWR
.ends
"""
WIDTH = 1
