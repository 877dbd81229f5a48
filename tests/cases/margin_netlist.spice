* stands in for the rendered netlist in the margin tests, whose sweep never reads it
