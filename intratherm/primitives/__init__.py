"""Layout primitives: each a function of its parameters that returns a gdstk cell."""
