"""Connectivity from a Magic .ext file: port names and which names are one net."""
from __future__ import annotations

import shlex
from pathlib import Path


class ExtNets:
    def __init__(self, path: Path):
        self.path = Path(path)
        self.parent: dict[str, str] = {}
        self.ports: list[str] = []
        self.devices = 0
        for line in self.path.read_text().splitlines():
            f = line.split(None, 1)
            if not f:
                continue
            if f[0] == "port":
                name = shlex.split(line)[1]
                self.ports.append(name)
                self._find(name)
            elif f[0] == "equiv":
                a, b = shlex.split(line)[1:3]
                self._union(a, b)
            elif f[0] in ("node", "substrate"):
                self._find(shlex.split(line)[1])
            elif f[0] in ("device", "fet"):
                self.devices += 1

    def _find(self, a):
        self.parent.setdefault(a, a)
        while self.parent[a] != a:
            self.parent[a] = self.parent[self.parent[a]]
            a = self.parent[a]
        return a

    def _union(self, a, b):
        ra, rb = self._find(a), self._find(b)
        if ra != rb:
            self.parent[ra] = rb

    def same(self, a, b) -> bool:
        if a not in self.parent or b not in self.parent:
            return False
        return self._find(a) == self._find(b)
