* 64x4 macro bench harness

* Kit buffers on every input
xbclk sclk 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
xbwe swe 0 0 vbench vbench we sky130_fd_sc_hd__buf_2
xbre sre 0 0 vbench vbench re sky130_fd_sc_hd__buf_2
xba0 sa0 0 0 vbench vbench a0 sky130_fd_sc_hd__buf_2
xba1 sa1 0 0 vbench vbench a1 sky130_fd_sc_hd__buf_2
xba2 sa2 0 0 vbench vbench a2 sky130_fd_sc_hd__buf_2
xba3 sa3 0 0 vbench vbench a3 sky130_fd_sc_hd__buf_2
xba4 sa4 0 0 vbench vbench a4 sky130_fd_sc_hd__buf_2
xba5 sa5 0 0 vbench vbench a5 sky130_fd_sc_hd__buf_2
xbdin0 sdin0 0 0 vbench vbench din0 sky130_fd_sc_hd__buf_2
xbdin1 sdin1 0 0 vbench vbench din1 sky130_fd_sc_hd__buf_2
xbdin2 sdin2 0 0 vbench vbench din2 sky130_fd_sc_hd__buf_2
xbdin3 sdin3 0 0 vbench vbench din3 sky130_fd_sc_hd__buf_2

* DOUT flip-flops on the inverted clock, which capture at the falling edge
xclkb clk 0 0 vbench vbench clkb sky130_fd_sc_hd__clkinv_4
xff0 clkb dout0 0 0 vbench vbench q0 sky130_fd_sc_hd__dfxtp_1
xff1 clkb dout1 0 0 vbench vbench q1 sky130_fd_sc_hd__dfxtp_1
xff2 clkb dout2 0 0 vbench vbench q2 sky130_fd_sc_hd__dfxtp_1
xff3 clkb dout3 0 0 vbench vbench q3 sky130_fd_sc_hd__dfxtp_1
