# ==============================================================================
# __init__.py  SG13G2 technology for the Gulrow generators
# ==============================================================================

KIT = "ihp-sg13g2"


class KitError(ValueError):
    pass


def check_kit(name):
    """Refuse any process kit but the one the library is drawn for."""
    if name != KIT:
        raise KitError(f"technology '{name}' is not supported; Gulrow draws for {KIT} only")
    return name
