"""What the slice's scan test must report for a copy whose two scan flops exchange their SI inputs (the damaged
copies of test_10_slice.py and test_12_slice_orfs.py), from goslice.slice.model: the model's scan chain with the two
flops' sources exchanged, on the same sequence (model.scan_test of bench.SCAN_PAIRS).

Exchanging the SI inputs of chain flops i < j (i takes j-1's output, j takes i-1's) leaves flops i..j-1 in a loop that
SI never reaches, and the rest a shorter chain from SI to SO. The loop keeps its power-up state through every shift,
so each output is computed for all 2^(j-i) power-up states of the loop: an output that differs between them is
unknown (None). The flops on the shorter chain hold only SI bits after as many shifts as the chain is long, which is
less than the L-1 shifts before the first compared cycle (checked), so their power-up state changes nothing that is
compared."""
import itertools
import re

from goslice.slice import bench
from goslice.slice.model import N, Slice8, scan_test

L = len(Slice8().chain())
OUTS = ["SO", "CO"] + [f"S[{i}]" for i in range(N)]


def chain_position(q):
    """Position in Slice8.chain() of the flop whose output is net q: ci_q, a_q3 / a_q[3], b_q3 / b_q[3], S[3] /
    s_q[3], CO / co_q (the custom slice's netlist.build names and the mapped ORFS netlist's)."""
    if q in ("ci_q",):
        return 0
    if q in ("CO", "co_q"):
        return L - 1
    m = re.fullmatch(r"(a|b|s|S)(?:_q)?\[?(\d+)\]?", q)
    if not m:
        raise ValueError(f"not a scan flop output: {q}")
    return 1 + 3 * int(m.group(2)) + "abs".index(m.group(1).lower())


def hop_targets(hops):
    """Chain positions of the flops whose SI inputs the scan-hop nets `hops` drive in the custom slice (the flop after
    the hop's driver in the chain, as netlist.build connects it)."""
    from goslice.slice import netlist
    nl = netlist.build(full=True)
    out = []
    for h in hops:
        q = [x.conn["Q"] for x in nl.insts if x.conn.get("SI") == h]
        assert len(q) == 1, (h, q)
        out.append(chain_position(q[0]))
    return out


def swapped_expect(flops, pairs=None):
    """[{output: bit or None (unknown)}] after every edge of the scan sequence, for the slice whose flops at chain
    positions `flops` (two) exchange their SI inputs."""
    i, j = sorted(flops)
    src = list(range(-1, L - 1))                # flop p takes chain[p - 1]; -1: the SI port
    src[i], src[j] = src[j], src[i]
    loop = list(range(i, j))
    chain_len = L - len(loop)
    assert chain_len <= L - 1, (flops, chain_len)
    cycles, _, _, _ = scan_test(pairs or bench.SCAN_PAIRS)
    runs = []
    for bits in itertools.product((0, 1), repeat=len(loop)):
        m = Slice8()
        init = m.chain()
        for p, b in zip(loop, bits):
            init[p] = b
        m.set_chain(init)
        rows = []
        for se, si, A, B, CI in cycles:
            if se:
                ch = m.chain()
                m.set_chain([si if s < 0 else ch[s] for s in src])
            else:
                m.clock(0, 0, A, B, CI)
            rows.append({"SO": m.so, "CO": m.co} | {f"S[{k}]": m.s[k] for k in range(N)})
        runs.append(rows)
    return [{o: (r[0][o] if len({x[o] for x in r}) == 1 else None) for o in OUTS} for r in zip(*runs)]


def intact_expect(pairs=None):
    """[{output: bit}] after every edge of the scan sequence for the intact slice (model.scan_test)."""
    _, exp, _, _ = scan_test(pairs or bench.SCAN_PAIRS)
    return [{"SO": so, "CO": co} | {f"S[{k}]": (s >> k) & 1 for k in range(N)} for so, s, co in exp]
