# ff-like delay map shortened to 995 ps (1.99 UI), just under the two UI that
# a run bounded by two crossings needs, with the ff-like map's shape and the
# lane's own duty error at ff (lane_ff.toml's median)
corner = "ff"
insertion_ps = 1883.0
range_ps = 995.0
step_max_ps = 18.7
step_max_code = 40
duty_error_ps = -3.3
fine_weights = [0.90, 1.06, 0.86, 1.12, 0.94, 1.00, 0.45, 1.08, 0.88, 1.04, 0.84, 1.14, 0.92, 1.00, 0.82, 1.10]
carry_weight = 1.70
tilt = 0.15
