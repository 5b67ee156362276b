* Macro bench harness

* Kit buffers on every input
xbclk sclk 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
xbwe swe 0 0 vbench vbench we sky130_fd_sc_hd__buf_2
xbre sre 0 0 vbench vbench re sky130_fd_sc_hd__buf_2
xba0 sa0 0 0 vbench vbench a0 sky130_fd_sc_hd__buf_2
xba1 sa1 0 0 vbench vbench a1 sky130_fd_sc_hd__buf_2
xba2 sa2 0 0 vbench vbench a2 sky130_fd_sc_hd__buf_2
xba3 sa3 0 0 vbench vbench a3 sky130_fd_sc_hd__buf_2
xbdin0 sdin0 0 0 vbench vbench din0 sky130_fd_sc_hd__buf_2
xbdin1 sdin1 0 0 vbench vbench din1 sky130_fd_sc_hd__buf_2
xbdin2 sdin2 0 0 vbench vbench din2 sky130_fd_sc_hd__buf_2
xbdin3 sdin3 0 0 vbench vbench din3 sky130_fd_sc_hd__buf_2
xbdin4 sdin4 0 0 vbench vbench din4 sky130_fd_sc_hd__buf_2
xbdin5 sdin5 0 0 vbench vbench din5 sky130_fd_sc_hd__buf_2
xbdin6 sdin6 0 0 vbench vbench din6 sky130_fd_sc_hd__buf_2
xbdin7 sdin7 0 0 vbench vbench din7 sky130_fd_sc_hd__buf_2
xbdin8 sdin8 0 0 vbench vbench din8 sky130_fd_sc_hd__buf_2
xbdin9 sdin9 0 0 vbench vbench din9 sky130_fd_sc_hd__buf_2
xbdin10 sdin10 0 0 vbench vbench din10 sky130_fd_sc_hd__buf_2
xbdin11 sdin11 0 0 vbench vbench din11 sky130_fd_sc_hd__buf_2
xbdin12 sdin12 0 0 vbench vbench din12 sky130_fd_sc_hd__buf_2
xbdin13 sdin13 0 0 vbench vbench din13 sky130_fd_sc_hd__buf_2
xbdin14 sdin14 0 0 vbench vbench din14 sky130_fd_sc_hd__buf_2
xbdin15 sdin15 0 0 vbench vbench din15 sky130_fd_sc_hd__buf_2

* DOUT flip-flops on the inverted clock, which capture at the falling edge
xclkb clk 0 0 vbench vbench clkb sky130_fd_sc_hd__clkinv_4
xff0 clkb dout0 0 0 vbench vbench q0 sky130_fd_sc_hd__dfxtp_1
xff1 clkb dout1 0 0 vbench vbench q1 sky130_fd_sc_hd__dfxtp_1
xff2 clkb dout2 0 0 vbench vbench q2 sky130_fd_sc_hd__dfxtp_1
xff3 clkb dout3 0 0 vbench vbench q3 sky130_fd_sc_hd__dfxtp_1
xff4 clkb dout4 0 0 vbench vbench q4 sky130_fd_sc_hd__dfxtp_1
xff5 clkb dout5 0 0 vbench vbench q5 sky130_fd_sc_hd__dfxtp_1
xff6 clkb dout6 0 0 vbench vbench q6 sky130_fd_sc_hd__dfxtp_1
xff7 clkb dout7 0 0 vbench vbench q7 sky130_fd_sc_hd__dfxtp_1
xff8 clkb dout8 0 0 vbench vbench q8 sky130_fd_sc_hd__dfxtp_1
xff9 clkb dout9 0 0 vbench vbench q9 sky130_fd_sc_hd__dfxtp_1
xff10 clkb dout10 0 0 vbench vbench q10 sky130_fd_sc_hd__dfxtp_1
xff11 clkb dout11 0 0 vbench vbench q11 sky130_fd_sc_hd__dfxtp_1
xff12 clkb dout12 0 0 vbench vbench q12 sky130_fd_sc_hd__dfxtp_1
xff13 clkb dout13 0 0 vbench vbench q13 sky130_fd_sc_hd__dfxtp_1
xff14 clkb dout14 0 0 vbench vbench q14 sky130_fd_sc_hd__dfxtp_1
xff15 clkb dout15 0 0 vbench vbench q15 sky130_fd_sc_hd__dfxtp_1
