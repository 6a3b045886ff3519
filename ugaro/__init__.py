# =============================================================================
# __init__.py    Ugaro verification and production tools
# =============================================================================

# Band and output reference shared by the benches
BAND = (1.3e9, 1.5e9)
LOAD_OHMS = 100.0
