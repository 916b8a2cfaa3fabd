# ==========================================================================
# erdiv   cell generator for dynamic and TSPC cells on IHP SG13G2
# ==========================================================================

__all__ = ["kit", "rules", "devices", "place", "route", "cell", "lef"]
