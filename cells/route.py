"""A small in-cell router: li1 first, met1 (through mcon) where li1 cannot.

Wires run on a lattice of rows and columns inside the cell; every wire segment is a
rectangle checked against the rectangles of the other nets (li.3 / m1.2 from the rule
table).  A net is a Steiner tree grown terminal by terminal with Dijkstra; if a net
cannot be finished the whole cell is tried again with another net order.
"""
from __future__ import annotations

import heapq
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


class Router:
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
        self.reset()

    BUCKET = 1000

    def reset(self):
        self.li = _Shapes(self.BUCKET)
        self.m1 = _Shapes(self.BUCKET)
        for k, v in self.fixed_li.items():
            self.li.setdefault(k, []).extend(v)
        for k, v in self.fixed_m1.items():
            self.m1.setdefault(k, []).extend(v)
        self.vias: dict[str, list] = {}
        self.window = None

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
        for other, b in d.near(box[0] - sp, box[2] + sp):
            if other != net and _hit(box, b, sp):
                return False
        return True

    def _via_free(self, x, y, net):
        vb = (x - self.hw, y - self.hw, x + self.hw, y + self.hw)
        for other, vs in self.vias.items():
            if other == net:
                continue
            for (vx, vy) in vs:
                if _hit(vb, (vx - self.hw, vy - self.hw, vx + self.hw, vy + self.hw), self.v_sp):
                    return False
        return self.free(self.li_box((x, y), (x, y)), net, "li") and self.free(self.m1_box((x, y), (x, y)), net, "m1")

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
                if self.free(box, net, layer):
                    yield (layer, cj, ri), abs(x2 - x)
        for dr in (-1, 1):
            rj = ri + dr
            if 0 <= rj < len(self.rows):
                y2 = self.rows[rj]
                box = self.li_box((x, y), (x, y2)) if layer == "li" else self.m1_box((x, y), (x, y2))
                if self.free(box, net, layer):
                    yield (layer, ci, rj), 2 * abs(y2 - y)
        if allow_m1 and self._via_free(x, y, net):
            yield ("m1" if layer == "li" else "li", ci, ri), 3000

    def _search(self, sources, goals, net, allow_m1):
        dist, prev, heap = {}, {}, []
        for s in sources:
            dist[s] = 0
            heapq.heappush(heap, (0, s))
        while heap:
            d, u = heapq.heappop(heap)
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
                    heapq.heappush(heap, (nd, v))
        return None

    def _commit(self, path, net):
        for a, b in zip(path, path[1:]):
            la, ca, ra = a
            lb, cb, rb = b
            pa = (self.cols[ca], self.rows[ra])
            pb = (self.cols[cb], self.rows[rb])
            if la != lb:
                self.li.setdefault(net, []).append(self.li_box(pa, pa))
                self.m1.setdefault(net, []).append(self.m1_box(pa, pa))
                self.vias.setdefault(net, []).append(pa)
            elif la == "li":
                self.li.setdefault(net, []).append(self.li_box(pa, pb))
            else:
                self.m1.setdefault(net, []).append(self.m1_box(pa, pb))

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

    def route(self, nets: list[Net], tries: int = 40, seed: int = 1, check=None):
        order = list(nets)
        rnd = random.Random(seed)
        last = None
        for attempt in range(tries):
            self.reset()
            for n in nets:
                self.li.setdefault(n.name, []).extend(n.pre)
            try:
                for n in order:
                    self._route_net(n)
                    if check:
                        check(self, n.name)
                return
            except RouteError as e:
                last = e
                # move the failed net first and shuffle the rest
                fixed = [n for n in order if n.name in ("VGND", "VPWR")]
                failed = [n for n in order if n.name == e.args[1] and n not in fixed]
                rest = [n for n in order if n.name != e.args[1] and n not in fixed]
                rnd.shuffle(rest)
                order = fixed + failed + rest
        raise RouteError(f"{last.args[0]} (after {tries} net orders)", last.args[1])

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
            self.window = None
            if path is None:
                raise RouteError(f"net {n.name}: no route to {tgt}", n.name)
            self._commit(path, n.name)

    def extend_to(self, net, xy, start, allow_m1=False):
        """Join net's piece holding `start` to one more li1 node; False if impossible."""
        if xy[0] not in self.cols or xy[1] not in self.rows:
            return False
        tree = self._component(net, start) | {self._node(start)}
        if self._node(xy) in tree:
            return True
        if not self.free(self.li_box(xy, xy), net, "li"):
            return False
        path = self._search(tree, {self._node(xy)}, net, allow_m1)
        if path is None:
            return False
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
    """net -> list of boxes, with an x-bucket index for neighbourhood queries."""

    def __init__(self, bucket):
        super().__init__()
        self.bucket = bucket
        self.index: dict[int, list] = {}

    def setdefault(self, net, default=None):
        if net not in self:
            dict.__setitem__(self, net, _Boxes(self, net))
        return dict.__getitem__(self, net)

    def near(self, x0, x1):
        seen = set()
        for k in range(x0 // self.bucket, x1 // self.bucket + 1):
            for item in self.index.get(k, ()):
                if id(item) not in seen:
                    seen.add(id(item))
                    yield item


class _Boxes(list):
    def __init__(self, owner, net):
        super().__init__()
        self.owner, self.net = owner, net

    def append(self, b):
        super().append(b)
        item = (self.net, b)
        bk = self.owner.bucket
        for k in range(b[0] // bk, b[2] // bk + 1):
            self.owner.index.setdefault(k, []).append(item)

    def extend(self, bs):
        for b in bs:
            self.append(b)
