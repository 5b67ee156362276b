// Ciestor model parameters, a test case that gives t_wake twice
localparam real T_OH_NS = 1.25; // ns, DOUT of a read of 0 held low after the falling edge
localparam real T_WAKE_NS = 9.5; // ns, SLEEP at 50 % falling to VDDP at 95 % of VDD
localparam real T_WAKE_NS = 9.7; // ns, SLEEP at 50 % falling to VDDP at 95 % of VDD
