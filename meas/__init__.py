"""Reductions of the micwake bench results to the figures that signoff judges."""
