# tt-like delay map for the logic bench, from the dl bench at tt (schematic)
corner = "tt"
insertion_ps = 2125.0
range_ps = 1391.7
step_max_ps = 17.3
step_max_code = 111
duty_error_ps = 33.2
fine_weights = [0.96, 1.08, 0.84, 1.12, 0.90, 1.02, 0.40, 1.10, 0.92, 1.04, 0.82, 1.14, 0.96, 1.00, 0.80, 1.06]
carry_weight = 1.60
tilt = 0.25
