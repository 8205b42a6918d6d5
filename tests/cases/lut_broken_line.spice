xbroken 1 2 no_such_subcircuit
