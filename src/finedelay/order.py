"""Transistor order for the least Activ length: CP-SAT, and brute force for the proof."""
import time
from dataclasses import dataclass, field
from itertools import permutations, product

from ortools.sat.python import cp_model

from . import rules
from .errors import FinedelayError
from .pcells.mos_string import bay_offset, contact_offset, joint_space

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"

# CP-SAT's work limit, in its deterministic time units (a count of work, not seconds)
DETERMINISTIC_LIMIT = 60.0
SEED = 1
# Column orders that brute force may evaluate
BRUTE_FORCE_LIMIT = 2_000_000
# More than any joint's or end's gate-to-gate pitch, for the weights (um)
MOST_PITCH = 10.0

# Flip states of a column as (nmos flipped, pmos flipped), where 0 puts the source on the left
STATES = tuple(product((0, 1), repeat=2))
# A TG column's states add the side of its contact bay, 0 left and 1 right
TG_STATES = tuple(state + (side,) for state in STATES for side in (0, 1))


@dataclass(frozen=True)
class Column:
    """An nmos and a pmos device under one vertical gate, or a TG with a gate each."""
    nmos: object
    pmos: object

    @property
    def gate(self):
        return self.nmos.gate

    @property
    def gates(self):
        return {self.nmos.gate, self.pmos.gate}

    @property
    def tg(self):
        """A transmission gate: different gate nets over one pair of diffusion nets."""
        return self.nmos.gate != self.pmos.gate

    @property
    def length(self):
        return self.nmos.l

    def devices(self):
        return (self.nmos, self.pmos)


@dataclass
class Ordering:
    """Columns left to right with their flips; length in um."""
    cell: str
    columns: list
    flips: list
    length: float
    breaks: int
    unpartnered: int
    method: str
    stats: dict = field(default_factory=dict)
    problem: object = None

    @property
    def nmos(self):
        return [c.nmos.name for c in self.columns]

    @property
    def pmos(self):
        return [c.pmos.name for c in self.columns]


def sides(device, flip):
    """(left net, right net) of a device; flip 0 puts its source on the left."""
    return (device.source, device.drain) if flip == 0 else (device.drain, device.source)


def needs_contact(net, subckt, ports):
    """A shared diffusion net needs a contact if anything but its two joint sides uses it.

    A net on the diffusion of both an nmos and a pmos needs one too, as a TG's nets do.
    """
    if net in ports:
        return True
    on = [d for d in subckt.devices if net in (d.drain, d.source)]
    uses = sum((d.drain == net) + (d.source == net) for d in on)
    both_rows = len({d.model for d in on}) > 1
    return uses > 2 or both_rows or any(d.gate == net for d in subckt.devices)


def transmission_gates(devices):
    """(nmos, pmos) pairs on one pair of diffusion nets, with different gates and one L.

    Pairs are taken in name order, so a listing in another order gives the same columns.
    """
    pairs, taken = [], set()
    nmos = sorted((d for d in devices if d.model == NMOS), key=lambda d: d.name)
    pmos = sorted((d for d in devices if d.model == PMOS), key=lambda d: d.name)
    for n in nmos:
        for p in pmos:
            if p.name in taken or p.gate == n.gate or _steps(p.l) != _steps(n.l):
                continue
            if {p.drain, p.source} == {n.drain, n.source}:
                pairs.append((n, p))
                taken.add(p.name)
                break
    return pairs


def _steps(um):
    return int(round(um / rules.GRID))


# ---------------------------------------------------------------- THE PROBLEM

class Problem:
    """A cell's devices grouped for columns, and the cost of each joint between two columns."""

    def __init__(self, subckt, supplies=("VSS", "VDD"), ports=None):
        self.cell = subckt.name
        self.subckt = subckt
        self.supplies = tuple(supplies)
        self.ports = set(subckt.ports if ports is None else ports)
        self.contacted = {}
        self.gates = {d.gate for d in subckt.devices}
        self.tgs = []
        self.groups = self.group_devices()
        self.offset = {}
        for device in subckt.devices:
            self.offset[device.name] = contact_offset(device.w)
        self.end_cache, self.pitch_cache = {}, {}
        self.columns = self.pair()

    def group_devices(self):
        """nmos and pmos devices by (gate net, L); every device must find a partner."""
        if not self.subckt.devices:
            raise FinedelayError(f"{self.cell}: no devices to order")
        groups = {}
        for device in self.subckt.devices:
            if device.model not in (NMOS, PMOS):
                raise FinedelayError(f"{self.cell}: {device.name}: device {device.model} is not "
                                     f"{NMOS} or {PMOS}")
            if device.ng != 1 or device.m != 1:
                raise FinedelayError(f"{self.cell}: {device.name}: only ng = 1, m = 1 is ordered")
        self.tgs = transmission_gates(self.subckt.devices)
        in_tgs = {d.name for pair in self.tgs for d in pair}
        for device in self.subckt.devices:
            if device.name in in_tgs:
                continue
            key = (device.gate, _steps(device.l))
            groups.setdefault(key, ([], []))[device.model == PMOS].append(device)
        for (gate, _), (nmos, pmos) in groups.items():
            if len(nmos) != len(pmos):
                more, fewer = (nmos, "pmos") if len(nmos) > len(pmos) else (pmos, "nmos")
                raise FinedelayError(
                    f"{self.cell}: device {more[len(min(nmos, pmos, key=len))].name} has no "
                    f"partner column (gate {gate}, L {more[0].l:g} um: {len(nmos)} nmos, "
                    f"{len(pmos)} pmos; a column needs one {fewer} on the same gate and L)")
        return groups

    def ranks(self):
        """Each device's distance in series devices from a contacted signal net.

        A device on a stage output is 0, the next one down its stack 1, and so on.
        """
        rank, frontier = {}, []
        for device in self.subckt.devices:
            if any(self.needs(net) and net not in self.supplies
                   for net in (device.drain, device.source)):
                rank[device.name] = 0
                frontier.append(device)
        while frontier:
            following = []
            for device in frontier:
                for other in self.subckt.devices:
                    if other.name in rank or other.model != device.model:
                        continue
                    shared = {device.drain, device.source} & {other.drain, other.source}
                    if any(not self.needs(net) for net in shared):
                        rank[other.name] = rank[device.name] + 1
                        following.append(other)
            frontier = following
        return rank

    def pair(self):
        """Columns: each group's nmos and pmos devices paired in order of rank, then name."""
        rank = self.ranks()
        columns = []
        for nmos, pmos in self.groups.values():
            def key(device):
                return (rank.get(device.name, len(self.subckt.devices)), device.name)
            columns += [Column(n, p) for n, p in zip(sorted(nmos, key=key), sorted(pmos, key=key))]
        return columns + [Column(n, p) for n, p in self.tgs]

    def needs(self, net):
        if net not in self.contacted:
            self.contacted[net] = needs_contact(net, self.subckt, self.ports)
        return self.contacted[net]

    def column_offset(self, column):
        return max(self.offset[column.nmos.name], self.offset[column.pmos.name])

    def states(self, column):
        return TG_STATES if column.tg else STATES

    def offsets(self, column, state):
        """(left, right) gate-to-contact offsets; a TG's bay side holds its gate contacts."""
        own = self.column_offset(column)
        if not column.tg:
            return own, own
        bay = bay_offset(column.length, own)
        return (bay, own) if state[2] == 0 else (own, bay)

    # Joints

    def kind(self, a, fa, b, fb):
        """'b' break, 'c' contacted, 'u' uncontacted, between column a and column b."""
        right = (sides(a.nmos, fa[0])[1], sides(a.pmos, fa[1])[1])
        left = (sides(b.nmos, fb[0])[0], sides(b.pmos, fb[1])[0])
        if right != left:
            return "b"
        return "c" if any(self.needs(net) for net in right) else "u"

    def steps_width(self, a, b):
        return any(abs(x.w - y.w) > 1e-9 for x, y in zip(a.devices(), b.devices()))

    def letters(self, a, b, kind, nets):
        """The joint letter of each row (nmos, pmos) for a joint kind, as mos_string draws it."""
        if kind == "b":
            return ("b", "b")
        if kind == "c":
            return tuple("c" if self.needs(net) else "w" for net in nets)
        if self.steps_width(a, b):
            # W may not step at an uncontacted joint, so both rows take the contacted pitch.
            return ("w", "w")
        return ("u", "u")

    def space(self, a, sa, b, sb, kind):
        """Gate-to-gate space of a joint kind between two columns, in grid steps."""
        left, right = self.offsets(a, sa)[1], self.offsets(b, sb)[0]
        key = (a, b, kind, left, right)
        if key not in self.pitch_cache:
            if kind == "b":
                letter = "b"
            elif kind == "c" or self.steps_width(a, b):
                letter = "c"   # 'w' is drawn as wide as 'c'
            else:
                letter = "u"
            self.pitch_cache[key] = max(_steps(joint_space(letter, left, right, x.w, y.w))
                                        for x, y in zip(a.devices(), b.devices()))
        return self.pitch_cache[key]

    def end(self, column, state, side):
        """Activ from a string's end to the nearest gate edge, in grid steps."""
        offset = self.offsets(column, state)[side]
        key = (column, offset)
        if key not in self.end_cache:
            size, enc = rules.value("Cnt_a"), rules.value("Cnt_c")
            self.end_cache[key] = _steps(enc + size + offset)
        return self.end_cache[key]

    # Tie-break on contacted nets without a strap partner

    def alone(self, terminal, across=(None, None)):
        """Nets at one contacted terminal that the other row does not carry there.

        Such a net needs Metal1 between columns. A net carried across a break in its own
        row is bridged, and a supply has its rail.
        """
        count = 0
        for k, net in enumerate(terminal):
            if net == self.supplies[k]:
                continue
            if net != terminal[1 - k] and net != across[k]:
                count += 1
        return count

    def strap(self, terminal):
        """The signal net that one terminal carries in both rows and that drives gates."""
        net = terminal[0]
        if net == terminal[1] and net not in self.supplies and net in self.gates:
            return net
        return None

    def terminals(self, a, fa, b, fb):
        """Contacted terminals at the joint from a to b, as (nmos net, pmos net)."""
        right = (sides(a.nmos, fa[0])[1], sides(a.pmos, fa[1])[1])
        left = (sides(b.nmos, fb[0])[0], sides(b.pmos, fb[1])[0])
        kind = self.kind(a, fa, b, fb)
        if kind == "b":
            return [right, left]
        return [right] if kind == "c" else []

    def wire(self, net, boundary, positions):
        """Half-columns from a strap at a boundary to each gate of its net.

        Boundary k lies left of column k. Each term counts the columns a track passes to
        reach its gate, the tie-break that keeps a stage beside the strap that drives it.
        """
        return sum(abs(2 * boundary - 1 - 2 * position)
                   for column, position in positions.items() if net in column.gates)

    def strapped(self, column, state, side):
        """A signal net's strap stands at this side of the column."""
        return any(net not in self.supplies and self.needs(net)
                   for net in self.end_terminal(column, state, side))

    def crowded(self, a, fa, b, fb, kind):
        """Two gate contacts would share one supply joint's gap.

        Column a has a strap on its left and b one on its right, so each gate's contact has
        only the joint between them, whose contacted pitch gives room for one contact and a
        track beside it, not for two contacts that both lead away.
        """
        shared = (sides(a.nmos, fa[0])[1], sides(a.pmos, fa[1])[1])
        return (kind == "c" and set(shared) <= set(self.supplies)
                and self.strapped(a, fa, 0) and self.strapped(b, fb, 1))

    def joint_cost(self, a, fa, b, fb):
        """(grid steps, unpartnered nets) from column a's gate edge to column b's gate edge.

        A crowded joint counts as an unpartnered net: both want room the joint does not give.
        """
        kind = self.kind(a, fa, b, fb)
        right = (sides(a.nmos, fa[0])[1], sides(a.pmos, fa[1])[1])
        left = (sides(b.nmos, fb[0])[0], sides(b.pmos, fb[1])[0])
        if kind == "b":
            count = self.alone(right, left) + self.alone(left, right)
        elif kind == "c":
            count = self.alone(right) + self.crowded(a, fa, b, fb, kind)
        else:
            count = 0
        return self.space(a, fa, b, fb, kind), count

    def end_terminal(self, column, state, side):
        return (sides(column.nmos, state[0])[side], sides(column.pmos, state[1])[side])

    def end_cost(self, column, state, side):
        """(grid steps, unpartnered nets) of a string end: side 0 the left end, 1 the right."""
        return self.end(column, state, side), self.alone(self.end_terminal(column, state, side))

    def weights(self):
        """(grid step, unpartnered net) weights that rank partners, then length, then wire.

        The assembler draws no track between columns and no pad in a crowded joint, so an
        order with an unpartnered net is worth nothing however narrow it is.
        """
        count = len(self.columns)
        most_wire = 2 * (count + 1) * sum(2 * count + 1 for _ in self.columns)
        # No string is longer than its gates and a break's pitch at every joint and end
        longest = sum(_steps(c.length) for c in self.columns) + (count + 1) * _steps(MOST_PITCH)
        step = most_wire + 1
        return step, step * (longest + 1)

    def evaluate(self, columns, flips):
        """(grid steps, breaks, unpartnered nets, wire) of columns in order with their flips."""
        positions = {column: k for k, column in enumerate(columns)}
        steps, alone = self.end_cost(columns[0], flips[0], 0)
        right = self.end_cost(columns[-1], flips[-1], 1)
        steps += right[0] + sum(_steps(c.length) for c in columns)
        alone += right[1]
        straps = [(0, self.end_terminal(columns[0], flips[0], 0)),
                  (len(columns), self.end_terminal(columns[-1], flips[-1], 1))]
        breaks = 0
        for i in range(len(columns) - 1):
            pitch, missed = self.joint_cost(columns[i], flips[i], columns[i + 1], flips[i + 1])
            steps += pitch
            alone += missed
            breaks += self.kind(columns[i], flips[i], columns[i + 1], flips[i + 1]) == "b"
            straps += [(i + 1, t) for t in self.terminals(columns[i], flips[i],
                                                           columns[i + 1], flips[i + 1])]
        wire = sum(self.wire(self.strap(t), k, positions) for k, t in straps if self.strap(t))
        return steps, breaks, alone, wire

    def objective(self, columns, flips):
        steps, _, alone, wire = self.evaluate(columns, flips)
        step_weight, alone_weight = self.weights()
        return step_weight * steps + alone_weight * alone + wire

    def result(self, columns, flips, method, stats):
        steps, breaks, alone, wire = self.evaluate(columns, flips)
        stats = dict(stats, unpartnered=alone, wire=wire)
        return Ordering(self.cell, list(columns), [tuple(f) for f in flips],
                        round(steps * rules.GRID, 3), breaks, alone, method, stats, self)


# ---------------------------------------------------------------- CP-SAT

def solve(subckt, supplies=("VSS", "VDD"), ports=None, limit=DETERMINISTIC_LIMIT):
    """The best order by CP-SAT; FinedelayError unless the optimum is proved.

    Each column in each of its flip states (a TG's also with its bay side) is a node of a
    circuit through a depot;
    one state of each column is chosen and the others are skipped. Every arc has a fixed
    length, so the relaxation stays tight; positions give the wire tie-break.
    """
    problem = Problem(subckt, supplies, ports)
    columns = problem.columns
    count = len(columns)
    step_weight, alone_weight = problem.weights()
    nodes = [(k, state) for k in range(count) for state in problem.states(columns[k])]
    model = cp_model.CpModel()
    chosen = [model.NewBoolVar(f"chosen_{i}") for i in range(len(nodes))]
    for k in range(count):
        model.AddExactlyOne([chosen[i] for i, node in enumerate(nodes) if node[0] == k])
    position = [model.NewIntVar(0, count - 1, f"position_{k}") for k in range(count)]
    model.AddAllDifferent(position)
    arcs, terms = [], []

    def weighted(cost):
        return step_weight * cost[0] + alone_weight * cost[1]

    def wire_terms(arc, net, boundary):
        # Half-columns to each gate of the net, paid when this arc carries the strap
        for k, column in enumerate(columns):
            if net not in column.gates:
                continue
            distance = model.NewIntVar(0, 2 * count + 1, f"wire_{len(terms)}")
            model.Add(distance >= 2 * boundary - 1 - 2 * position[k]).OnlyEnforceIf(arc)
            model.Add(distance >= 2 * position[k] + 1 - 2 * boundary).OnlyEnforceIf(arc)
            terms.append(distance)

    for i, (k, state) in enumerate(nodes):
        column = columns[k]
        arcs.append((i + 1, i + 1, chosen[i].Not()))
        terms.append(step_weight * _steps(column.length) * chosen[i])
        first, last = model.NewBoolVar(f"first_{i}"), model.NewBoolVar(f"last_{i}")
        arcs += [(0, i + 1, first), (i + 1, 0, last)]
        model.Add(position[k] == 0).OnlyEnforceIf(first)
        model.Add(position[k] == count - 1).OnlyEnforceIf(last)
        for side, arc, boundary in ((0, first, 0), (1, last, count)):
            terms.append(weighted(problem.end_cost(column, state, side)) * arc)
            net = problem.strap(problem.end_terminal(column, state, side))
            if net:
                wire_terms(arc, net, boundary)
    for i, (k, sa) in enumerate(nodes):
        for j, (m, sb) in enumerate(nodes):
            if k == m:
                continue
            arc = model.NewBoolVar(f"arc_{i}_{j}")
            arcs.append((i + 1, j + 1, arc))
            model.Add(position[m] == position[k] + 1).OnlyEnforceIf(arc)
            a, b = columns[k], columns[m]
            terms.append(weighted(problem.joint_cost(a, sa, b, sb)) * arc)
            for terminal in problem.terminals(a, sa, b, sb):
                net = problem.strap(terminal)
                if net:
                    # The boundary lies left of column m, at position[k] + 1
                    wire_terms(arc, net, position[k] + 1)
    # Mirror images once, as brute force takes them: the lower column index on the left
    ends = {(tail, head): literal for tail, head, literal in arcs if 0 in (tail, head)}
    for i, (k, _) in enumerate(nodes):
        for j, (m, _) in enumerate(nodes):
            if k > m:
                model.AddBoolOr([ends[0, i + 1].Not(), ends[j + 1, 0].Not()])
    model.AddCircuit(arcs)
    model.Minimize(sum(terms))

    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = SEED
    solver.parameters.max_deterministic_time = limit
    status = solver.Solve(model)
    if status != cp_model.OPTIMAL:
        raise FinedelayError(f"{problem.cell}: CP-SAT order has no proved optimum within its "
                             f"limit ({solver.StatusName(status)} after "
                             f"{solver.NumConflicts()} conflicts)")

    # Walk the circuit from the depot
    successor = {}
    for tail, head, literal in arcs:
        if tail != head and solver.BooleanValue(literal):
            successor[tail] = head
    picked, node = [], successor[0]
    while node != 0:
        picked.append(nodes[node - 1])
        node = successor[node]
    stats = {"status": solver.StatusName(status), "branches": solver.NumBranches(),
             "conflicts": solver.NumConflicts(), "deterministic_time": solver.deterministic_time,
             "seconds": solver.WallTime()}
    ordered = [columns[k] for k, _ in picked]
    flips = [state for _, state in picked]
    objective = problem.objective(ordered, flips)
    if objective != round(solver.ObjectiveValue()):
        raise FinedelayError(f"{problem.cell}: CP-SAT objective {solver.ObjectiveValue():.0f} "
                             f"differs from its order's own cost {objective}")
    return problem.result(ordered, flips, "cp-sat", stats)


# ---------------------------------------------------------------- BRUTE FORCE

def best_flips(problem, columns):
    """(objective, flips) of the best flips for columns in this order.

    Every term depends on at most two neighbours' flips once the order is fixed, so one
    pass along the columns over the four states of each keeps every choice that can win.
    """
    step_weight, alone_weight = problem.weights()
    positions = {column: k for k, column in enumerate(columns)}

    def wire(terminal, boundary):
        net = problem.strap(terminal)
        return problem.wire(net, boundary, positions) if net else 0

    def end(k, state, side):
        steps, alone = problem.end_cost(columns[k], state, side)
        boundary = 0 if side == 0 else len(columns)
        return step_weight * steps + alone_weight * alone + \
            wire(problem.end_terminal(columns[k], state, side), boundary)

    best = {}
    for state in problem.states(columns[0]):
        best[state] = (end(0, state, 0) + step_weight * _steps(columns[0].length), [state])
    for k in range(1, len(columns)):
        step = {}
        for state in problem.states(columns[k]):
            options = []
            for before, (total, path) in best.items():
                pitch, alone = problem.joint_cost(columns[k - 1], before, columns[k], state)
                cost = step_weight * (pitch + _steps(columns[k].length)) + alone_weight * alone
                cost += sum(wire(t, k) for t in problem.terminals(columns[k - 1], before,
                                                                  columns[k], state))
                options.append((total + cost, path + [state]))
            step[state] = min(options, key=lambda option: option[0])
        best = step
    finals = [(total + end(len(columns) - 1, state, 1), path)
              for state, (total, path) in best.items()]
    return min(finals, key=lambda option: option[0])


def brute_force(subckt, supplies=("VSS", "VDD"), ports=None, limit=BRUTE_FORCE_LIMIT):
    """The best order over every column order, mirror images once, and every flip."""
    problem = Problem(subckt, supplies, ports)
    columns = problem.columns
    start = time.perf_counter()
    best, evaluated = None, 0
    for order in permutations(range(len(columns))):
        if len(order) > 1 and order[0] > order[-1]:
            continue
        evaluated += 1
        if evaluated > limit:
            raise FinedelayError(f"{problem.cell}: brute force passed its limit of {limit} "
                                 "orders without finishing")
        placed = [columns[k] for k in order]
        objective, flips = best_flips(problem, placed)
        if best is None or objective < best[0]:
            best = (objective, placed, flips)
    if problem.objective(best[1], best[2]) != best[0]:
        raise FinedelayError(f"{problem.cell}: brute force pass and its order's own cost differ")
    stats = {"orders": evaluated, "seconds": time.perf_counter() - start}
    return problem.result(best[1], best[2], "brute force", stats)
