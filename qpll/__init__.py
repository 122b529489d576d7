"""mesa-quad measurement and loop analysis."""
