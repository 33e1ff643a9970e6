"""fill1 layout source: one site of rails, NWell and the pSD band."""
FRAME = {"sites": 1, "psd": True, "ties": False}
