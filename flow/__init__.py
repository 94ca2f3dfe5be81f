"""Sign-off chain of the umc library: DRC (Magic, KLayout), LVS (netgen), PEX + ngspice.

Entry point: `python3 -m flow.signoff`.  Every figure comes from rules/umc.rules
through umcheck.rules; every tool is driven with absolute paths.
"""
