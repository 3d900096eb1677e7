# ----------------------------------------------------------------------------
# nodal.py  --  charge-conservation solution of the switched array
# ----------------------------------------------------------------------------
"""Independent of the closed form: every node, every capacitor, and charge
conserved on each floating island at each switching event."""

import numpy


class Array:
    def __init__(self, caps, betas, parasitic, vcm=0.5):
        self.capacitors = []
        self.vcm = vcm
        for side in "pn":
            self.capacitors.append(("top" + side, "gnd", parasitic))
            for k, c in enumerate(caps):
                self.capacitors.append(("top" + side, "bot%s%d" % (side, k), c))
        for k, (c, beta) in enumerate(zip(caps, betas)):
            self.capacitors.append(("resa%d" % k, "resb%d" % k, beta * c))
        self.nodes = sorted({n for a, b, _ in self.capacitors for n in (a, b)})

    def solve(self, voltages, fixed, groups):
        """New voltages after the switches change.

        fixed: node -> voltage of the source it is tied to.
        groups: lists of nodes that the closed switches merge.
        """
        island = {n: (n,) for n in self.nodes}
        for group in groups:
            for n in group:
                island[n] = tuple(sorted(group))
        free = sorted({island[n] for n in self.nodes
                       if not any(m in fixed for m in island[n])})
        index = {g: i for i, g in enumerate(free)}

        charge = numpy.zeros(len(free))
        for a, b, c in self.capacitors:
            for near, far in ((a, b), (b, a)):
                g = island[near]
                if g in index:
                    charge[index[g]] += c * (voltages[near] - voltages[far])

        matrix = numpy.zeros((len(free), len(free)))
        rhs = charge.copy()
        for a, b, c in self.capacitors:
            for near, far in ((a, b), (b, a)):
                g = island[near]
                if g not in index:
                    continue
                matrix[index[g], index[g]] += c
                h = island[far]
                if h in index:
                    matrix[index[g], index[h]] -= c
                else:
                    rhs[index[g]] += c * self.fixed_voltage(far, island, fixed)
        solution = numpy.linalg.solve(matrix, rhs)

        new = {}
        for n in self.nodes:
            g = island[n]
            new[n] = solution[index[g]] if g in index else self.fixed_voltage(n, island, fixed)
        return new

    @staticmethod
    def fixed_voltage(node, island, fixed):
        for m in island[node]:
            if m in fixed:
                return fixed[m]
        raise KeyError(node)

    def run(self, vin, decisions, vrp=1.0, vrn=0.0):
        """Differential top-plate step of each switched bit.

        A reservoir not yet connected is held at its own voltage, because
        alone it is an island with no defined common mode.
        """
        count = len([n for n in self.nodes if n.startswith("resa")])
        sampled = {n: 0.0 for n in self.nodes}
        sampled.update({"topp": self.vcm + vin / 2, "topn": self.vcm - vin / 2, "gnd": 0.0})
        for k in range(count):
            sampled.update({"botp%d" % k: self.vcm, "botn%d" % k: self.vcm,
                            "resa%d" % k: vrp, "resb%d" % k: vrn})
        voltages = sampled
        groups = []
        moves = []
        for k, down in zip(range(count), decisions):
            fixed = {"gnd": 0.0}
            for j in range(k + 1, count):
                fixed["botp%d" % j] = self.vcm
                fixed["botn%d" % j] = self.vcm
                fixed["resa%d" % j] = voltages["resa%d" % j]
                fixed["resb%d" % j] = voltages["resb%d" % j]
            if down:
                groups += [("botp%d" % k, "resb%d" % k), ("botn%d" % k, "resa%d" % k)]
            else:
                groups += [("botp%d" % k, "resa%d" % k), ("botn%d" % k, "resb%d" % k)]
            before = voltages["topp"] - voltages["topn"]
            voltages = self.solve(voltages, fixed, groups)
            moves.append(voltages["topp"] - voltages["topn"] - before)
        return moves
