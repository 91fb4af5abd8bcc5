"""Benches, measurements and models of tatrelock-clockgen."""
