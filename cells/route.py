"""A small in-cell router: li1 first, met1 (through mcon) where li1 cannot.

Wires run on a lattice of rows and columns inside the cell; every wire segment is a
rectangle checked against the rectangles of the other nets (li.3 / m1.2 from the rule
table).  A net is a Steiner tree grown terminal by terminal with Dijkstra; if a net
cannot be finished the whole cell is tried again with another net order.
"""
from __future__ import annotations

import heapq
import os
from collections import deque
import random
from dataclasses import dataclass, field


@dataclass
class Net:
    name: str
    terms: list                                   # (x, y) lattice nodes to join
    pre: list = field(default_factory=list)       # li1 boxes (x0, y0, x1, y1) owned already


class RouteError(Exception):
    pass


def _hit(a, b, sp):
    """Boxes a and b closer than sp (or overlapping)."""
    return a[0] - sp < b[2] and b[0] - sp < a[2] and a[1] - sp < b[3] and b[1] - sp < a[3]


def _inside(p, b):
    return b[0] <= p[0] <= b[2] and b[1] <= p[1] <= b[3]


KEEP = "~keep:"          # prefix of a pin's reserved met1 landing pads (never drawn)


def owner(name):
    return name[len(KEEP):] if name.startswith(KEEP) else name


class Router:
    """Nets are routed one by one; when a connection finds no free path, the cheapest
    path through other nets' routed wires is taken and those nets are ripped up and
    queued again (with a growing penalty each time they are ripped)."""

    RIP_COST = 6000          # per net crossed by a soft path, times (1 + times ripped)

    def __init__(self, t, width, rows, cols, fixed_li=None, fixed_m1=None):
        n = t.r.nm
        self.t, self.w = t, width
        hw = n("li.1") // 2 + n("li.1") % 2
        self.rows = sorted(set(rows))
        self.cols = sorted(set(c for c in cols if hw <= c <= width - hw))
        self.hw = hw
        self.sp = n("li.3")
        self.m_hw = hw + n("m1.4")
        self.m_ext = hw + n("m1.5")
        self.m_sp = n("m1.2")
        self.v_sp = n("ct.2")
        self.fixed_li = fixed_li or {}            # net -> [boxes]
        self.fixed_m1 = fixed_m1 or {}
        self.hist: dict[str, int] = {}
        self.astar = True            # A* (else plain Dijkstra)
        self.m1_aware = True         # read by the caller's pin access
        self.reset()

    BUCKET = 1000

    def reset(self):
        self.li = _Shapes(self.BUCKET)
        self.m1 = _Shapes(self.BUCKET)
        for k, v in self.fixed_li.items():
            self.li.setdefault(k).extend(v, hard=True)
        for k, v in self.fixed_m1.items():
            self.m1.setdefault(k).extend(v, hard=True)
        self.vias: dict[str, list] = {}
        self.window = None
        self.soft = False
        self.ripup = False
        self._queue = None
        self._byname = {}
        self.frozen = set()        # nets that are not ripped up any more (pins with access)

    # ---- segment shapes ---------------------------------------------------------------------
    def li_box(self, a, b):
        (x1, y1), (x2, y2) = a, b
        return (min(x1, x2) - self.hw, min(y1, y2) - self.hw, max(x1, x2) + self.hw, max(y1, y2) + self.hw)

    def m1_box(self, a, b):
        (x1, y1), (x2, y2) = a, b
        if y1 == y2:
            return (min(x1, x2) - self.m_ext, y1 - self.m_hw, max(x1, x2) + self.m_ext, y1 + self.m_hw)
        return (x1 - self.m_hw, min(y1, y2) - self.m_ext, x1 + self.m_hw, max(y1, y2) + self.m_ext)

    def free(self, box, net, layer):
        d, sp = (self.li, self.sp) if layer == "li" else (self.m1, self.m_sp)
        if d.cache_ver != d.ver:
            d.cache.clear()
            d.cache_ver = d.ver
        key = (box, net)
        r = d.cache.get(key)
        if r is None:
            r = True
            for other, b, _ in d.near(box[0] - sp, box[2] + sp):
                if other != net and _hit(box, b, sp):
                    r = False
                    break
            d.cache[key] = r
        return r

    def conflicts(self, box, net, layer):
        """None if box hits a fixed shape of another net, else the set of nets whose
        routed shapes it hits."""
        d = self.li if layer == "li" else self.m1
        if d.cache_ver != d.ver:
            d.cache.clear()
            d.cache_ver = d.ver
        key = ("c", box, net, len(self.frozen))
        if key not in d.cache:
            d.cache[key] = self._conflicts(box, net, layer)
        r = d.cache[key]
        return None if r is None else set(r)

    def _conflicts(self, box, net, layer):
        d, sp = (self.li, self.sp) if layer == "li" else (self.m1, self.m_sp)
        out = set()
        for other, b, hard in d.near(box[0] - sp, box[2] + sp):
            if other != net and _hit(box, b, sp):
                if hard or owner(other) == net or owner(other) in self.frozen:
                    return None
                out.add(owner(other))
        out.discard(net)
        return out

    def _via_conflicts(self, x, y, net):
        vb = (x - self.hw, y - self.hw, x + self.hw, y + self.hw)
        out = set()
        for other, vs in self.vias.items():
            if other == net:
                continue
            for (vx, vy) in vs:
                if _hit(vb, (vx - self.hw, vy - self.hw, vx + self.hw, vy + self.hw), self.v_sp):
                    if other in self.frozen:
                        return None
                    out.add(other)
        a = self.conflicts(self.li_box((x, y), (x, y)), net, "li")
        b = self.conflicts(self.m1_box((x, y), (x, y)), net, "m1")
        if a is None or b is None:
            return None
        return out | a | b

    def _via_free(self, x, y, net):
        c = self._via_conflicts(x, y, net)
        return c is not None and not c

    def _cost(self, victims):
        return sum(self.RIP_COST * (1 + self.hist.get(v, 0)) for v in victims)

    def _check(self, box, net, layer):
        """Edge usable? -> extra cost (0 when free), or None."""
        if not self.soft:
            return 0 if self.free(box, net, layer) else None
        c = self.conflicts(box, net, layer)
        return None if c is None else self._cost(c)

    # ---- search ------------------------------------------------------------------------------
    def _edges(self, node, net, allow_m1):
        layer, ci, ri = node
        x, y = self.cols[ci], self.rows[ri]
        for dc in (-1, 1):
            cj = ci + dc
            if 0 <= cj < len(self.cols):
                x2 = self.cols[cj]
                if self.window and not (self.window[0] <= x2 <= self.window[1]):
                    continue
                box = self.li_box((x, y), (x2, y)) if layer == "li" else self.m1_box((x, y), (x2, y))
                c = self._check(box, net, layer)
                if c is not None:
                    yield (layer, cj, ri), abs(x2 - x) + c
        for dr in (-1, 1):
            rj = ri + dr
            if 0 <= rj < len(self.rows):
                y2 = self.rows[rj]
                box = self.li_box((x, y), (x, y2)) if layer == "li" else self.m1_box((x, y), (x, y2))
                c = self._check(box, net, layer)
                if c is not None:
                    yield (layer, ci, rj), 2 * abs(y2 - y) + c
        if allow_m1:
            if self.soft:
                c = self._via_conflicts(x, y, net)
                c = None if c is None else self._cost(c)
            else:
                c = 0 if self._via_free(x, y, net) else None
            if c is not None:
                yield ("m1" if layer == "li" else "li", ci, ri), 3000 + c

    def _search(self, sources, goals, net, allow_m1):
        """A* over the lattice; the heuristic is the distance to the goals' bounding box
        (every edge costs at least its length)."""
        gx = [self.cols[c] for _, c, _ in goals]
        gy = [self.rows[r] for _, _, r in goals]
        bx0, bx1, by0, by1 = min(gx), max(gx), min(gy), max(gy)
        cols, rows = self.cols, self.rows

        astar = self.astar

        def h(node):
            if not astar:
                return 0
            x, y = cols[node[1]], rows[node[2]]
            return max(bx0 - x, 0, x - bx1) + max(by0 - y, 0, y - by1)
        dist, prev, heap = {}, {}, []
        for s in sources:
            dist[s] = 0
            heapq.heappush(heap, (h(s), 0, s))
        while heap:
            _, d, u = heapq.heappop(heap)
            if d > dist.get(u, 1 << 60):
                continue
            if u in goals:
                path = [u]
                while path[-1] in prev:
                    path.append(prev[path[-1]])
                return path[::-1]
            for v, c in self._edges(u, net, allow_m1):
                nd = d + c
                if nd < dist.get(v, 1 << 60):
                    dist[v], prev[v] = nd, u
                    heapq.heappush(heap, (nd + h(v), nd, v))
        return None

    def _segments(self, path):
        for a, b in zip(path, path[1:]):
            la, ca, ra = a
            lb, cb, rb = b
            pa = (self.cols[ca], self.rows[ra])
            pb = (self.cols[cb], self.rows[rb])
            if la != lb:
                yield "via", pa, pa
            else:
                yield la, pa, pb

    def _victims(self, path, net):
        out = set()
        for kind, pa, pb in self._segments(path):
            if kind == "via":
                c = self._via_conflicts(pa[0], pa[1], net)
            elif kind == "li":
                c = self.conflicts(self.li_box(pa, pb), net, "li")
            else:
                c = self.conflicts(self.m1_box(pa, pb), net, "m1")
            out |= c or set()
        return out

    def _commit(self, path, net):
        for kind, pa, pb in self._segments(path):
            if kind == "via":
                self.li.setdefault(net).append(self.li_box(pa, pa))
                self.m1.setdefault(net).append(self.m1_box(pa, pa))
                self.vias.setdefault(net, []).append(pa)
            elif kind == "li":
                self.li.setdefault(net).append(self.li_box(pa, pb))
            else:
                self.m1.setdefault(net).append(self.m1_box(pa, pb))

    # ---- rip-up ------------------------------------------------------------------------------
    def rip(self, net):
        for d in (self.li, self.m1):
            d.rip(net)
            d.rip(KEEP + net)
        self.vias.pop(net, None)

    def evict(self, nets):
        """Rip up nets and queue them to be routed again."""
        for v in sorted(nets):     # sorted: the queue order must not follow str hash salts
            if v in self.frozen:
                raise RouteError(f"net {v} is frozen", v)
            self.rip(v)
            self.hist[v] = self.hist.get(v, 0) + 1
            if self._queue is not None and v in self._byname and self._byname[v] not in self._queue:
                self._queue.append(self._byname[v])

    def _component(self, net, start):
        """Lattice nodes on the connected piece of `net` holding point `start` (li1)."""
        li = self.li.get(net, [])
        m1 = self.m1.get(net, [])
        shapes = [("li", b) for b in li] + [("m1", b) for b in m1]
        seen = {i for i, (l, b) in enumerate(shapes) if l == "li" and _inside(start, b)}
        todo = list(seen)
        vias = self.vias.get(net, [])
        while todo:
            i = todo.pop()
            l, b = shapes[i]
            for j, (l2, b2) in enumerate(shapes):
                if j in seen:
                    continue
                if l2 == l and (_overlap(b, b2) or _touch(b, b2)):
                    seen.add(j)
                    todo.append(j)
                elif l2 != l and any(_inside(v, b) and _inside(v, b2) for v in vias):
                    seen.add(j)
                    todo.append(j)
        nodes = set()
        for i in seen:
            l, b = shapes[i]
            for ci, x in enumerate(self.cols):
                if not (b[0] <= x <= b[2]):
                    continue
                for ri, y in enumerate(self.rows):
                    if b[1] <= y <= b[3] and (l == "m1" or (x - self.hw >= b[0] and x + self.hw <= b[2]
                                                             and y - self.hw >= b[1] and y + self.hw <= b[3])):
                        nodes.add((l, ci, ri))
        return nodes

    def _node(self, xy):
        return ("li", self.cols.index(xy[0]), self.rows.index(xy[1]))

    def route(self, nets: list[Net], tries: int = 40, seed: int = 1, check=None, final=None,
              ripup_tries: int = 8, budget: int = 0):
        """Plain passes first (a failed net moves to the front, the rest is shuffled), then
        passes with rip-up and reroute.  check(router, net) runs after each net;
        final(router) after the queue empties: it returns False when it queued nets again.
        budget: net routings one rip-up pass may spend (0 = 15 x nets)."""
        last = None
        budget = budget or 15 * len(nets)
        for ripup, n_tries in ((False, tries), (True, ripup_tries)):
            order = list(nets)
            rnd = random.Random(seed)
            for attempt in range(n_tries):
                self.reset()
                self.hist = {}
                self.ripup = ripup
                for n in nets:
                    self.li.setdefault(n.name).extend(n.pre, hard=True)
                self._byname = {n.name: n for n in nets}
                self._queue = deque(order)
                spent = 0
                try:
                    while True:
                        while self._queue:
                            n = self._queue.popleft()
                            spent += 1
                            if spent > budget:
                                raise RouteError(f"net {n.name}: rip-up budget spent", n.name)
                            self._route_net(n)
                            if check:
                                check(self, n.name)
                        if final is None or final(self):
                            break
                    self._queue = None
                    self.ripup = False
                    if os.environ.get("UMC_ROUTE_DEBUG"):
                        print(f"  routed: rip-up {ripup}, try {attempt + 1}, {spent} net routings")
                    return
                except RouteError as e:
                    last = e
                    if os.environ.get("UMC_ROUTE_DEBUG"):
                        print(f"  failed: rip-up {ripup}, try {attempt + 1}, {spent} net routings: {e.args[0]}",
                              flush=True)
                    # move the failed net first and shuffle the rest
                    fixed = [n for n in order if n.name in ("VGND", "VPWR")]
                    failed = [n for n in order if n.name == e.args[1] and n not in fixed]
                    rest = [n for n in order if n.name != e.args[1] and n not in fixed]
                    rnd.shuffle(rest)
                    order = fixed + failed + rest
        self.ripup = False
        raise RouteError(f"{last.args[0]} (after {tries} net orders and {ripup_tries} with rip-up)", last.args[1])

    def _route_net(self, n: Net):
        if len(n.terms) < 2:
            return
        for xy in n.terms:
            if xy[0] not in self.cols or xy[1] not in self.rows:
                raise RouteError(f"net {n.name}: terminal {xy} off the routing lattice", n.name)
        start = n.terms[0]
        todo = list(n.terms[1:])
        while todo:
            tree = self._component(n.name, start) | {self._node(start)}
            todo.sort(key=lambda xy: min(abs(self.cols[c] - xy[0]) + abs(self.rows[r] - xy[1]) for _, c, r in tree))
            tgt = todo.pop(0)
            if self._node(tgt) in tree:
                continue
            goal = self._component(n.name, tgt) | {self._node(tgt)}
            xs = [self.cols[c] for _, c, _ in tree | goal]
            path = None
            for margin in (1500, 4000, None):          # search near the two pieces first
                self.window = None if margin is None else (min(xs) - margin, max(xs) + margin)
                path = self._search(tree, goal, n.name, False) or self._search(tree, goal, n.name, True)
                if path:
                    break
            if path is None and self.ripup:
                # through other nets' wires: rip them up
                self.window = (min(xs) - 4000, max(xs) + 4000)
                self.soft = True
                try:
                    path = self._search(tree, goal, n.name, True)
                finally:
                    self.soft = False
                if path is not None:
                    self.evict(self._victims(path, n.name))
            self.window = None
            if path is None:
                raise RouteError(f"net {n.name}: no route to {tgt}", n.name)
            self._commit(path, n.name)

    def extend_to(self, net, xy, start, allow_m1=False, soft=False):
        """Join net's piece holding `start` to one more li1 node; False if impossible.
        soft: other nets' routed wires in the way are ripped up (and queued again)."""
        if xy[0] not in self.cols or xy[1] not in self.rows:
            return False
        tree = self._component(net, start) | {self._node(start)}
        if self._node(xy) in tree:
            return True
        box = self.li_box(xy, xy)
        if not soft and not self.free(box, net, "li"):
            return False
        if soft and self.conflicts(box, net, "li") is None:
            return False
        self.soft = soft
        try:
            path = self._search(tree, {self._node(xy)}, net, allow_m1)
        finally:
            self.soft = False
        if path is None:
            return False
        if soft:
            self.evict(self._victims(path, net))
        self._commit(path, net)
        return True


def _touch(a, b):
    """Boxes share an edge segment of positive length (so li1 is continuous)."""
    if a[2] == b[0] or b[2] == a[0]:
        return min(a[3], b[3]) > max(a[1], b[1])
    if a[3] == b[1] or b[3] == a[1]:
        return min(a[2], b[2]) > max(a[0], b[0])
    return False


def _overlap(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


class _Shapes(dict):
    """net -> list of boxes, with an x-bucket index for neighbourhood queries.  Boxes
    added with `hard` (rails, contacts, pads) stay; routed boxes can be ripped up."""

    def __init__(self, bucket):
        super().__init__()
        self.bucket = bucket
        self.index: dict[int, list] = {}
        self.ver = 0                 # bumped on every change (free/conflict cache key)
        self.cache: dict = {}
        self.cache_ver = -1

    def setdefault(self, net, default=None):
        if net not in self:
            dict.__setitem__(self, net, _Boxes(self, net))
        return dict.__getitem__(self, net)

    def near(self, x0, x1):
        k0, k1 = x0 // self.bucket, x1 // self.bucket
        if k0 == k1:
            return self.index.get(k0, ())
        return self._near(k0, k1)

    def _near(self, k0, k1):
        seen = set()
        for k in range(k0, k1 + 1):
            for item in self.index.get(k, ()):
                if id(item) not in seen:
                    seen.add(id(item))
                    yield item

    def rip(self, net):
        """Drop the routed (soft) boxes of net."""
        if net not in self:
            return
        bx = dict.__getitem__(self, net)
        if not bx.nsoft:
            return
        keep = [b for b, h in zip(list(bx), bx.hard) if h]
        list.clear(bx)
        bx.hard = []
        bx.nsoft = 0
        self.ver += 1
        for k in list(self.index):
            self.index[k] = [it for it in self.index[k] if it[0] != net]
        bx.extend(keep, hard=True)


class _Boxes(list):
    def __init__(self, owner, net):
        super().__init__()
        self.owner, self.net = owner, net
        self.hard = []
        self.nsoft = 0

    def append(self, b, hard=False):
        super().append(b)
        self.hard.append(hard)
        if not hard:
            self.nsoft += 1
        item = (self.net, b, hard)
        self.owner.ver += 1
        bk = self.owner.bucket
        for k in range(b[0] // bk, b[2] // bk + 1):
            self.owner.index.setdefault(k, []).append(item)

    def extend(self, bs, hard=False):
        for b in bs:
            self.append(b, hard)
