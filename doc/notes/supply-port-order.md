# Supply port past the hundredth

The first access run of the macro with its periphery in a subcircuit of its own (ciestor_periphery, 121 ports, VDD and VSS last) read back nothing: cell 15,15 still held 0 before the timed write. An operating point showed every node of the periphery within a few mV of 0 V, with the array on 1.8 V beside it.

ngspice loses a subcircuit port that comes after the hundredth and has the name of a parameter. The sign-off sets `.param vdd`, so the periphery's VDD port was left unconnected and the periphery floated. A test subcircuit of 100 ports with VDD last works, one of 102 does not, and one of 121 with VDD first works.

VDD and VSS are now the first ports of ciestor_periphery. No other subcircuit of the project has more than 100 ports (ciestor_array has 82).
