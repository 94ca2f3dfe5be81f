"""Independent re-simulation of the Liberty views (no code shared with char/)."""
