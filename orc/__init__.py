"""Build and check programs of the orbitretentioncells library."""
