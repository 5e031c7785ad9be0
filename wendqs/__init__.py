"""wendqs: one HBM-style write data slice in SKY130 1.8 V (benches, channel, measurement)."""
