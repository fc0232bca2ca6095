Resistor string end-to-end resistance and worst tap error, 1 V from A to B

xres a t1 t2 t3 t4 t5 t6 t7 0 0 resistor_string_n8_w0p35_l50
va a 0 1.0

.control
op
let r_end = 1.0 / abs(i(va)) / 1000

* worst tap from its ideal drop k/8 of the 1 V from A
let worst = abs(1 - v(t1) - 1/8)
let error = abs(1 - v(t2) - 2/8)
if error > worst
  let worst = error
end
let error = abs(1 - v(t3) - 3/8)
if error > worst
  let worst = error
end
let error = abs(1 - v(t4) - 4/8)
if error > worst
  let worst = error
end
let error = abs(1 - v(t5) - 5/8)
if error > worst
  let worst = error
end
let error = abs(1 - v(t6) - 6/8)
if error > worst
  let worst = error
end
let error = abs(1 - v(t7) - 7/8)
if error > worst
  let worst = error
end
let tap_error = 100 * worst

echo "r_end_kohm = $&r_end"
echo "tap_error_pct = $&tap_error"
.endc

.end
