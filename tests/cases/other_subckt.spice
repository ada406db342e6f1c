** netlist whose .subckt has another cell's name
.subckt tia_feedback a b
R1 a b 1k
.ends
