"""Measurements of the kawa-tally benches."""
