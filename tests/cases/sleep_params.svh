// Ciestor model parameters, a test case with both figures of the sleep benches
localparam real T_OH_NS = 1.25; // ns, DOUT of a read of 0 held low after the falling edge
localparam real I_CELL_NA = 0.0007; // nA, idle current of one bitcell, mean of its two states
localparam real T_WAKE_NS = 9.5; // ns, SLEEP at 50 % falling to VDDP at 95 % of VDD
