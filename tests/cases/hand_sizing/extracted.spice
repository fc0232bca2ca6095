* written for the tests of medwell/checks/hand_sizing.py, in the form of signoff's extracted netlists
.subckt cap TA TB BOT
Cw0 BOT TA 2.3e-13
Cw1 BOT untied_substrate 8.0e-14
Cw2 untied_substrate BOT 3.0e-15
Cw3 TA untied_substrate 1.0e-15
.ends
