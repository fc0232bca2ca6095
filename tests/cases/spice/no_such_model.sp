divider with a diode whose model is not defined
v1 a 0 1
r1 a b 3k
d1 b 0 nosuchdiode
.control
op
.endc
.end
