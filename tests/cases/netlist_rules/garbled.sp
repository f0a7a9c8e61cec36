* garbled.sp : deliberate unterminated subcircuit for the netlist check
.subckt garbled a b vss
R1    a    b    {1k*rfac}
