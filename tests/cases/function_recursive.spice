* half contains itself through whole
.subckt half A B
XW A B whole
.ends half
.subckt whole A B
XH A B half
.ends whole
.subckt top D0 REF0 REF1 VREFH VREFL VDD VSS
XH REF0 REF1 half
.ends top
