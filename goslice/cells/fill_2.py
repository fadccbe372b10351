"""fill_2: filler, 2 site(s): rails, nwell and the row template only. Checked by a DC test (rails not shorted)."""
FUNCTION = {}
CIRCUIT = """
.subckt goslice_sc_lv__fill_2 VGND VNB VPB VPWR
.ends
"""
WIDTH = 2
