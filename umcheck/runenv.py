"""Environment variables that change a run's result, named in the run's report.

Each flow keeps the tuple of the variables it reads (RESULT_ENV beside its code); this module
formats them, the same way everywhere: `env: NAME=value ...` of those that are set, or ''.
"""
from __future__ import annotations

import os


def used(names) -> dict[str, str]:
    """{name: value} of the variables of `names` that are set, in the order of `names`."""
    return {k: os.environ[k] for k in names if k in os.environ}


def line(names) -> str:
    """`env: NAME=value ...` of the variables of `names` that are set, or ''."""
    u = used(names)
    return ("env: " + " ".join(f"{k}={v}" for k, v in u.items())) if u else ""
