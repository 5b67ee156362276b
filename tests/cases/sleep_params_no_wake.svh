// Ciestor model parameters, a test case without t_wake
localparam real T_OH_NS = 1.25; // ns, DOUT of a read of 0 held low after the falling edge
