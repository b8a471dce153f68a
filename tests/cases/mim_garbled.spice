* a netlist cut short before its subcircuit line
CA TA BA 2p
