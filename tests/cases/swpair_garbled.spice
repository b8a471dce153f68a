* a netlist cut short before its first subcircuit
X0 S__label3xt9 VSS__label4xt4 S__lab
