"""Generators of the umc cells (klayout.db, no PCells)."""
