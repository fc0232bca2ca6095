divider whose figure reads a node that does not exist
v1 a 0 1
r1 a b 3k
r2 b 0 1k
.control
op
let tap = v(nonode)
echo "tap_v = $&tap"
.endc
.end
