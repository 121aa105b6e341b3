"""Layout checks of our own GDS."""
