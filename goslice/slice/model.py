"""Python reference model of rtl/slice8.v, cycle by cycle, including the scan chain."""
from dataclasses import dataclass, field

N = 8


@dataclass
class Slice8:
    a: list = field(default_factory=lambda: [0] * N)
    b: list = field(default_factory=lambda: [0] * N)
    s: list = field(default_factory=lambda: [0] * N)
    ci: int = 0
    co: int = 0

    def chain(self):
        """Flop values in scan order (first = nearest SI)."""
        out = [self.ci]
        for i in range(N):
            out += [self.a[i], self.b[i], self.s[i]]
        return out + [self.co]

    def set_chain(self, bits):
        self.ci = bits[0]
        for i in range(N):
            self.a[i], self.b[i], self.s[i] = bits[1 + 3 * i: 4 + 3 * i]
        self.co = bits[-1]

    def comb(self):
        """(sum bits, carry out) of the registered a, b, ci through the two lookahead groups."""
        p = [x ^ y for x, y in zip(self.a, self.b)]
        g = [x & y for x, y in zip(self.a, self.b)]
        c = [self.ci] + [0] * N
        G = P = 0
        for i in range(N):
            if i % 4 == 0:
                G, P = g[i], p[i]
            else:
                G, P = g[i] | (p[i] & G), p[i] & P
            c[i + 1] = G | (P & c[(i // 4) * 4])
        return [p[i] ^ c[i] for i in range(N)], c[N]

    def clock(self, se, si=0, A=0, B=0, CI=0):
        if se:
            self.set_chain([si] + self.chain()[:-1])
        else:
            s, co = self.comb()
            self.a = [(A >> i) & 1 for i in range(N)]
            self.b = [(B >> i) & 1 for i in range(N)]
            self.ci, self.s, self.co = CI, s, co

    @property
    def so(self):
        return self.co

    @property
    def S(self):
        return sum(v << i for i, v in enumerate(self.s))


def add_sequence(a, b, ci):
    """Scan (a, b, ci) in, capture once, scan the result out. Returns (list of (se, si) per cycle, expected
    SO per cycle after each edge, expected (sum, cout))."""
    m = Slice8()
    target = Slice8(a=[(a >> i) & 1 for i in range(N)], b=[(b >> i) & 1 for i in range(N)], ci=ci)
    bits = target.chain()
    L = len(bits)
    cycles = [(1, bits[L - 1 - k]) for k in range(L)]   # last flop's bit first
    cycles.append((0, 0))                               # capture (A=B=CI=0 loaded into the input flops)
    cycles += [(1, 0)] * L                              # shift out
    so = []
    for se, si in cycles:
        m.clock(se, si)
        so.append(m.so)
    tot = a + b + ci
    return cycles, so, (tot & 0xFF, tot >> 8)


def chain_bits(a, b, ci):
    """Flop values in scan order for registered operands a, b, ci (sum and carry-out flops 0)."""
    return Slice8(a=[(a >> i) & 1 for i in range(N)], b=[(b >> i) & 1 for i in range(N)], ci=ci).chain()


def scan_test(pairs, tail=(0x3C, 0xC3, 0)):
    """The slice test sequence: shift pairs[0] in through the scan chain (L shifts), then one capture per pair;
    capture k adds the registered pair k and loads pair k+1 from the A/B/CI ports (zeros after the last), so
    every add is seen at S/CO right after its capture; then L shifts move the last result (and the operands
    loaded with it) out at SO while the chain bits of `tail` move in.
    Returns (cycles [(se, si, A, B, CI)], expected [(SO, S, CO)] after each edge, kinds ['shift'|'capture'],
    results [(sum, cout)]). The chain is fully known after the first L edges (compare from index L-1 on)."""
    L = len(Slice8().chain())
    cycles = [(1, x, 0, 0, 0) for x in reversed(chain_bits(*pairs[0]))]
    for k in range(len(pairs)):
        A, B, CI = pairs[k + 1] if k + 1 < len(pairs) else (0, 0, 0)
        cycles.append((0, 0, A, B, CI))
    cycles += [(1, x, 0, 0, 0) for x in reversed(chain_bits(*tail))]
    m = Slice8()
    exp, kinds = [], []
    for se, si, A, B, CI in cycles:
        m.clock(se, si, A, B, CI)
        exp.append((m.so, m.S, m.co))
        kinds.append("shift" if se else "capture")
    res = [((a + b + ci) & 0xFF, (a + b + ci) >> 8) for a, b, ci in pairs]
    return cycles, exp, kinds, res
