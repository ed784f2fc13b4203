"""Hand-over views: symbol, LEF, behavioural Verilog, datasheet."""
