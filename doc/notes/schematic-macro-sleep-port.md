# Schematic-array macro without its SLEEP port

With the sleep header of release 0.6, the function testbench stopped at every corner before its
first time point. ngspice reported "Too many parameters for subcircuit type ciestor_schematic
(instance: xxdut)", and signoff gave no value for function_tt, function and function_bits. The
unique testbench places the same subcircuit and would have stopped the same way.

The testbenches place the macro with SLEEP after VSS, as ciestor has it, but ciestor_schematic
(the same periphery on the schematic copy of the array) still ended its port list at VSS. Inside
it, the SLEEP of the periphery instance was a local net. Had the testbench not passed the extra
node, ngspice would have left SLEEP floating in the function and unique runs without a message.

ciestor_schematic now has SLEEP as its last port, in the order of ciestor. A pytest test
(tests/test_ports.py) counts the nodes of every instance of a project subcircuit in spice/ and
benches/ against the subcircuit's ports, including the leaf cells from `make netlists`, so a port
missing on one level fails before any simulation. The test reports both testbenches when it is run
on the old file.
