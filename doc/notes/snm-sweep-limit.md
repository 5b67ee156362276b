# SNM sweep limit inside .control

The first hold SNM testbench ran its DC sweep as `dc vsweep 0 {vdd} 2m` inside the .control block. ngspice does not expand parameters there, so every run at tt stopped with "Bad syntax" and no curves were written. The sweep is now a `.dc vsweep 0 {vdd} 2m` line in the netlist, where {vdd} is expanded, and .control only runs it and writes the curves. The same holds for any level a testbench takes from {vdd} inside .control: measure it from a node instead (the cell leakage testbench reads v(VDD0)).
