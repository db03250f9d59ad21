# ==============================================================================
# layers.py  SG13G2 GDS layer map
# ==============================================================================

# Layer numbers and purposes of the kit's layer properties file (sg13g2.lyp)

DRAWING = {
    "Activ":      (1, 0),
    "GatPoly":    (5, 0),
    "Cont":       (6, 0),
    "Metal1":     (8, 0),
    "Metal2":     (10, 0),
    "pSD":        (14, 0),
    "Via1":       (19, 0),
    "Via2":       (29, 0),
    "Metal3":     (30, 0),
    "Via3":       (49, 0),
    "Metal4":     (50, 0),
    "NWell":      (31, 0),
    "PWell":      (46, 0),
    "TopMetal1":  (126, 0),
    "prBoundary": (189, 4),
}

PIN = {
    "Metal1": (8, 2),
    "Metal2": (10, 2),
    "Metal3": (30, 2),
    "Metal4": (50, 2),
}

TEXT = {
    "Metal1": (8, 25),
    "Metal2": (10, 25),
    "Metal3": (30, 25),
    "Metal4": (50, 25),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4"]
CUTS = {"Metal1": "Cont", "Metal2": "Via1", "Metal3": "Via2", "Metal4": "Via3"}
