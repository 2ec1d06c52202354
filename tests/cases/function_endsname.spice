* .ends names a subcircuit other than the open one
.subckt top D0 REF0 REF1 VREFH VREFL VDD VSS
.ends inv
