* XN0 names a model that is neither a subcircuit nor a kit model
.subckt top D0 REF0 REF1 VREFH VREFL VDD VSS
XN0 REF0 D0 REF1 VSS nfet_01v8 w=1 l=0.15
.ends top
