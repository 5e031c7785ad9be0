# ss-like delay map for the logic bench, from the dl bench at ss (schematic)
corner = "ss"
insertion_ps = 2318.0
range_ps = 1425.8
step_max_ps = 20.8
step_max_code = 40
duty_error_ps = 10.9
# Relative step from code n to n + 1 by n mod 16 (the fine loads), the extra
# weight of a coarse carry (n mod 16 = 15), and a tilt from code 0 to 254
fine_weights = [0.92, 1.04, 0.88, 1.10, 0.95, 1.00, 0.58, 1.06, 0.90, 1.02, 0.86, 1.12, 0.94, 0.98, 0.84, 1.08]
carry_weight = 1.55
tilt = 0.20
