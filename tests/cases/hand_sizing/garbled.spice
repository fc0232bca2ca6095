.subckt cap TA TB BOT
Cw1 BOT untied_substrate 8.0e-14x
.ends
