[inverter]
out_high_v = {min = 2.9}
load_ua = {}
out_low_v = {max = 0.01}
