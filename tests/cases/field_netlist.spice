* stands in for the rendered netlist in the window tests, whose sweep never reads it
