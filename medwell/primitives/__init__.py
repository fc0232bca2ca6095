"""Primitive generators and the cells that the blocks use."""
