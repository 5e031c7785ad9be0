"""wendqs benches, model and measurements."""
