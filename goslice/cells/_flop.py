"""Shared pieces of the flip-flop cells: the circuit of each flop is written here once, piece by piece, and a
flop cell file only says which pieces it has and how they are laid out (PLACE, ROUTES, PINS stay per cell).

Pieces (every device at the library size, nfet_01v8_lvt W 0.5 L 0.15 and pfet_01v8_lvt W 0.42 L 0.5, except the
equalizer, whose lengths are chosen in sdff_eq_1):
  enable multiplexer  DE inverter (DE -> deb); TE passes D while DE = 1, TH passes the hold node while DE = 0
  scan multiplexer    SE inverter (SE -> seb); TD passes the data node while SE = 0, TS passes SI while SE = 1
  equalizer           six devices at the data node dm: feed-forward NE1/PE1 (dm -> e) and the two control
                      stacks NE2+NE3 to VGND and PE2+PE3 to VPWR, inner devices gated by sf = !Q
  core (dff_1)        clock inverters C1, C2 (CLK -> clkn -> clkp), master T1, M, MF, T2, slave T3, S, SF, T4,
                      output inverter Q (drive x1) or Q + Q2 (x2)
The equalizer inverts, so an equalized flop's slave copies mf instead of mb (T3) and its hold path takes mb
instead of sb; Q keeps the same function.
Module name starts with '_': it is not a cell (goslice.cellspec skips it).
"""
from goslice import LIB

N = "sky130_fd_pr__nfet_01v8_lvt"
P = "sky130_fd_pr__pfet_01v8_lvt"
WN, WP, LN, LP = 0.5, 0.42, 0.15, 0.5

# equalizer lengths (um): see the sizing in goslice/cells/sdff_eq_1.py
EQ_L = {"NE1": 0.15, "PE1": 0.6, "NE2": 0.35, "NE3": 0.35, "PE2": 0.5, "PE3": 0.5}

NEXT_D = {"Q": "D"}
NEXT_SCAN = {"Q": "(SE & SI) | (~SE & D)"}
NEXT_ENABLE = {"Q": "(DE & D) | (~DE & Q)"}
NEXT_SCAN_ENABLE = {"Q": "(SE & SI) | (~SE & ((DE & D) | (~DE & Q)))"}

# one clock cycle per vector: capture 0 and 1, hold (DE = 0 with D != Q), shift (SE = 1 with D != SI)
SEQ_D = [{"D": 1}, {"D": 0}, {"D": 0}, {"D": 1}, {"D": 1}, {"D": 0}, {"D": 1}, {"D": 0}]
SEQ_SCAN = [{"SE": 0, "D": 1, "SI": 0}, {"D": 0, "SI": 1}, {"D": 1, "SI": 0},
            {"SE": 1, "SI": 0, "D": 1}, {"SI": 1, "D": 0}, {"SI": 0, "D": 1}, {"SI": 1, "D": 0},
            {"SE": 0, "D": 0, "SI": 1}, {"D": 1, "SI": 0}]
SEQ_ENABLE = [{"DE": 1, "D": 1}, {"DE": 0, "D": 0}, {"DE": 0, "D": 0}, {"DE": 1, "D": 0},
              {"DE": 0, "D": 1}, {"DE": 0, "D": 1}, {"DE": 1, "D": 1}, {"DE": 1, "D": 0}]
SEQ_SCAN_ENABLE = [{"SE": 0, "DE": 1, "D": 1, "SI": 0}, {"DE": 0, "D": 0}, {"SE": 1, "SI": 0, "DE": 0, "D": 1},
                   {"SE": 1, "SI": 1, "D": 0, "DE": 1}, {"SE": 0, "DE": 1, "D": 0, "SI": 1},
                   {"DE": 0, "D": 1, "SI": 1}, {"SE": 1, "SI": 1, "DE": 0, "D": 0},
                   {"SE": 0, "DE": 1, "D": 1, "SI": 0}, {"D": 0, "SI": 1}]


def _fet(name, d, g, s, kind, l=None):
    if kind == "n":
        return f"X{name} {d} {g} {s} VNB {N} w={WN} l={l or LN}"
    return f"X{name} {d} {g} {s} VPB {P} w={WP} l={l or LP}"


def inverter(tag, out, inp):
    return [_fet(f"N{tag}", out, inp, "VGND", "n"), _fet(f"P{tag}", out, inp, "VPWR", "p")]


def tgate(tag, a, b, ngate, pgate):
    """Transmission gate between a (drain) and b (source): n gated by ngate, p by pgate."""
    return [_fet(f"N{tag}", a, ngate, b, "n"), _fet(f"P{tag}", a, pgate, b, "p")]


def enable_mux(out, data, hold):
    return inverter("DE", "deb", "DE") + tgate("TE", out, data, "DE", "deb") + tgate("TH", out, hold, "deb", "DE")


def scan_mux(out, data):
    return inverter("SE", "seb", "SE") + tgate("TD", out, data, "seb", "SE") + tgate("TS", out, "SI", "SE", "seb")


def equalizer(inp="dm", out="e", ctl="sf"):
    L = EQ_L
    return [_fet("NE1", out, inp, "VGND", "n", L["NE1"]), _fet("PE1", out, inp, "VPWR", "p", L["PE1"]),
            _fet("NE2", "ne", inp, "VGND", "n", L["NE2"]), _fet("NE3", out, ctl, "ne", "n", L["NE3"]),
            _fet("PE2", "pe", inp, "VPWR", "p", L["PE2"]), _fet("PE3", out, ctl, "pe", "p", L["PE3"])]


def core(data, slave_from="mb", drive=1):
    """dff_1: clock inverters, master latch (T1 from `data`), slave latch (T3 from `slave_from`), output."""
    lines = (inverter("C1", "clkn", "CLK") + inverter("C2", "clkp", "clkn")
             + tgate("T1", "m", data, "clkn", "clkp") + inverter("M", "mb", "m") + inverter("MF", "mf", "mb")
             + tgate("T2", "m", "mf", "clkp", "clkn")
             + tgate("T3", "s", slave_from, "clkp", "clkn") + inverter("S", "sb", "s") + inverter("SF", "sf", "sb")
             + tgate("T4", "s", "sf", "clkn", "clkp") + inverter("Q", "Q", "s"))
    if drive == 2:
        lines += inverter("Q2", "Q", "s")
    return lines


def flop(name, scan=False, enable=False, eq=False, drive=1):
    """The CIRCUIT text of a flop: ports CLK D [DE] [SE SI] VGND VNB VPB VPWR Q."""
    lines, data = [], "D"
    hold = "mb" if eq else "sb"
    if enable:
        out = "dd" if scan else "dm"
        lines += enable_mux(out, "D", hold)
        data = out
    if scan:
        lines += scan_mux("dm", data)
        data = "dm"
    if eq:
        lines += equalizer(data, "e", "sf")
        data = "e"
    lines += core(data, "mf" if eq else "mb", drive)
    ports = ["CLK", "D"] + (["DE"] if enable else []) + (["SE", "SI"] if scan else []) + \
        ["VGND", "VNB", "VPB", "VPWR", "Q"]
    return "\n" + "\n".join([f".subckt {LIB}__{name} {' '.join(ports)}"] + lines + [".ends"]) + "\n"


def next_state(scan=False, enable=False):
    return dict(NEXT_SCAN_ENABLE if scan and enable else NEXT_SCAN if scan else NEXT_ENABLE if enable else NEXT_D)


def sequence(scan=False, enable=False):
    return [dict(v) for v in (SEQ_SCAN_ENABLE if scan and enable else SEQ_SCAN if scan else
                              SEQ_ENABLE if enable else SEQ_D)]


def shifted(routes, pins, cols):
    """Routes and pins moved right by `cols` li1 columns (a flop layout with slots added on the left)."""
    def mv(pl):
        return [pl[0]] + [(c + cols, t) for c, t in pl[1:]] if pl[0] == "met1" else [(c + cols, t) for c, t in pl]
    return {k: [mv(p) for p in v] for k, v in routes.items()}, {k: (c + cols, t) for k, (c, t) in pins.items()}
