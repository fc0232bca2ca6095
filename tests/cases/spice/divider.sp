divider: 1 V across 3 kohm over 1 kohm
v1 a 0 1
r1 a b 3k
r2 b 0 1k
.control
op
let tap = v(b)
echo "tap_v = $&tap"
.endc
.end
