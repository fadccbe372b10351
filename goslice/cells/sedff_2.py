"""sedff_2: sedff_1 with doubled output drive: two output inverters (Q and Q2 devices) in parallel from the
slave node s; everything else as sedff_1 (36 transistors).

Layout: sedff_1's placement and routes shifted by one gate slot, the second output inverter in the new first
slot, sharing Q and the rails with the first; the two gates (both s) joined by a poly bar.
"""
from goslice.cells import _flop, sedff_1

FUNCTION = {}
CLOCK = "CLK"
NEXT = _flop.next_state(scan=True, enable=True)
SEQUENCE = _flop.sequence(scan=True, enable=True)
THIN_MET1 = True
CIRCUIT = _flop.flop("sedff_2", scan=True, enable=True, drive=2)
PLACE = {"n": "NQ2 NQ NC1 . NS' NSF NT4 NT3 . NC2' NMF NT2 NT1 . NM . NTS NTD . NSE' NDE . NTE NTH",
         "p": "PQ2 PQ PC1 . PS . PT3 PT4 PSF PC2 . PT1 PT2 PMF PM . PTD PTS . PSE' PDE . PTH PTE"}
BARS = [(3, 1)]
# sedff_1's routes and pins, two li1 columns (one gate slot) to the right
ROUTES, PINS = _flop.shifted(sedff_1.ROUTES, sedff_1.PINS, 2)
