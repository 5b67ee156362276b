# Probe names in the extracted array

The first access run on the extracted array stopped in ngspice with `.ic syntax error` on every preset line, after `IC on non-existent node - xdut.xarray.xr0c0.qb, ignored`.

The sign-off simulates the extracted array as one flat subcircuit, in which the storage node xr0c0/q of the schematic is the net xr0c0_q. It renames a deck's probes to those nets only below a listed cell that the deck places itself: the standby testbench places xarray and its `.ic v(xarray.xr0c0.q)` is renamed to `xarray.xr0c0_q`. The macro testbenches place the array inside the macro (xdut.xarray), so their schematic names were left as they were and named no node.

The access and power testbenches now name the flat nets themselves (`v(xdut.xarray.xr0c0_q)`), written by scripts/make_stimulus.py. The measurement code looks a node up by its schematic name first and then by the one flat name it can take. These two testbenches run only on the extracted array. The function and unique testbenches keep the schematic copy of the array and its hierarchical names.
