[inverter]
out_high_v = {min = 3.1}
load_ua = {}
out_low_v = {max = 0.01}
