// Ciestor model parameters, a test case with a t_wake of zero
localparam real T_OH_NS = 1.25; // ns, DOUT of a read of 0 held low after the falling edge
localparam real T_WAKE_NS = 0; // ns, SLEEP at 50 % falling to VDDP at 95 % of VDD
