"""moorclock benches, measurements and sizing tables."""
