* stand-in string whose unit from A to T1 is 8 % high
.subckt resistor_string_n8_w0p35_l50 A T1 T2 T3 T4 T5 T6 T7 B SUB
R0 A T1 1.08k
R1 T1 T2 1k
R2 T2 T3 1k
R3 T3 T4 1k
R4 T4 T5 1k
R5 T5 T6 1k
R6 T6 T7 1k
R7 T7 B 1k
RSUB SUB 0 1
.ends
