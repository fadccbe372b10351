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


def scan_test(pairs):
    """Several adds back to back through the scan chain: shift the first pair in, then for every pair one
    capture (A=B=CI=0 at the ports) followed by L shifts that move the result out while the next pair (or
    zeros) moves in. Returns (cycles [(se, si)], expected [(SO, S, CO)] after each edge, results [(sum, cout)]).
    The chain is fully known after the first L edges (compare from index L-1 on)."""
    L = len(Slice8().chain())

    def bits_of(a, b, ci):
        return Slice8(a=[(a >> i) & 1 for i in range(N)], b=[(b >> i) & 1 for i in range(N)], ci=ci).chain()

    cycles = [(1, x) for x in reversed(bits_of(*pairs[0]))]
    for k in range(len(pairs)):
        cycles.append((0, 0))
        nxt = bits_of(*pairs[k + 1]) if k + 1 < len(pairs) else [0] * L
        cycles += [(1, x) for x in reversed(nxt)]
    m = Slice8()
    exp = []
    for se, si in cycles:
        m.clock(se, si)
        exp.append((m.so, m.S, m.co))
    res = [((a + b + ci) & 0xFF, (a + b + ci) >> 8) for a, b, ci in pairs]
    return cycles, exp, res
