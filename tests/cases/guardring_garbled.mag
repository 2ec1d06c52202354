magic
tech sky130A
timestamp 0
<< psubdiff >>
rect 0 0 10
<< end >>
