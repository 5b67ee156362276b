# Setup and hold of 0 in the model

The timing testbenches print a setup or hold of 0 when an input still works with its change at the
clock edge itself, and at every corner every input did. The model's parameter writer and the model
itself refused a T_SU_NS or T_H_NS that was not above 0, so no corner's parameter file could be
written and the leakage bench stopped.

The fix lets setup and hold be 0 and keeps every other parameter strictly positive. A window of 0
means that only a change while CLK is high makes the model's DOUT unknown. pytest runs the read
testbench and the random testbench with both at 0, and checks that a zero output hold still fails.
