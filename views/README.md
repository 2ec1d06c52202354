Committed LEF and behavioural Verilog views of each block. None is built yet.
