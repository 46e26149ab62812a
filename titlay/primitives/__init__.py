"""Primitive cells drawn from a block description."""
