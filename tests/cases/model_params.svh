// Test input for the model's testbenches, not the parameters of any corner
// Plausible values written by hand, each one distinct so that a swapped parameter shows
localparam real T_WORDLINE_NS = 0.612; // ns, CLK at 50 % to RWL15 at 50 %
localparam real T_BITLINE_NS = 0.734; // ns, RWL15 at 50 % to RBL15 at the sense trip, read of 0 at row 15
localparam real T_SENSE_NS = 0.287; // ns, RBL15 at the sense trip to DOUT15 at 50 %, flip-flop load
localparam real T_SU_NS = 0.352; // ns, setup of A, WE, RE and DIN before the rising edge, worst input
localparam real T_H_NS = 0.418; // ns, hold of A, WE, RE and DIN after the falling edge, worst input
localparam real T_OH_NS = 0.561; // ns, DOUT of a read of 0 held low after the falling edge
localparam real T_WAKE_NS = 6.93; // ns, SLEEP at 50 % falling to VDDP at 95 % of VDD
localparam real I_CELL_NA = 0.0113; // nA, idle current of one bitcell, mean of its two states
localparam real I_COLUMN_NA = 1.27; // nA, idle current of one column's periphery
localparam real I_ROW_NA = 0.835; // nA, idle current of one row driver
localparam real I_CLOCK_NA = 3.46; // nA, idle current of clock_gen and the two predecoders
localparam real I_COLUMN_SLEEP_NA = 0.0472; // nA, sleep current of one column from VDD, VDDP at 0 V
localparam real I_ROW_SLEEP_NA = 0.00065; // nA, sleep current of one row driver's n-well from VDD, VDDP at 0 V
localparam real I_CLOCK_SLEEP_NA = 0.0019; // nA, sleep current of the n-wells of clock_gen and the two predecoders, VDDP at 0 V
localparam real I_HEADER_NA = 0.0386; // nA, leakage of the sleep header from VDD, VDDP at 0 V
localparam real BOUNDARY_ADDRESS_A_SETUP_NS = -0.083; // ns, middle of the last bracket of A setup on the address bench, planned before the rising edge
localparam real BOUNDARY_ADDRESS_A_HOLD_NS = -0.247; // ns, middle of the last bracket of A hold on the address bench, planned after the falling edge
localparam real BOUNDARY_ADDRESS_WE_SETUP_NS = -0.296; // ns, middle of the last bracket of WE setup on the address bench, planned before the rising edge
localparam real BOUNDARY_ADDRESS_WE_HOLD_NS = -0.151; // ns, middle of the last bracket of WE hold on the address bench, planned after the falling edge
localparam real BOUNDARY_ADDRESS_RE_SETUP_NS = -0.352; // ns, middle of the last bracket of RE setup on the address bench, planned before the rising edge
localparam real BOUNDARY_ADDRESS_RE_HOLD_NS = -0.139; // ns, middle of the last bracket of RE hold on the address bench, planned after the falling edge
localparam real BOUNDARY_DATA_DIN_SETUP_NS = -0.512; // ns, middle of the last bracket of DIN setup on the data bench, planned before the rising edge
localparam real BOUNDARY_DATA_DIN_HOLD_NS = 0.118; // ns, middle of the last bracket of DIN hold on the data bench, planned after the falling edge
localparam real BOUNDARY_DATA_WE_SETUP_NS = -0.301; // ns, middle of the last bracket of WE setup on the data bench, planned before the rising edge
localparam real BOUNDARY_DATA_WE_HOLD_NS = -9.348; // ns, middle of the last bracket of WE hold on the data bench, planned after the falling edge
