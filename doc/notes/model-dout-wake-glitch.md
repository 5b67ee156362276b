# Model DOUT high for a delta cycle as SLEEP fell

The first model with SLEEP took DOUT's choice between the NOR2's 0 and the awake output straight
from the SLEEP pin, while the wake window was opened by the always block that follows SLEEP. As
SLEEP fell, the continuous assignment saw SLEEP at 0 before that block had set the wake flag, so
DOUT showed the awake value, 0xffff, for one delta cycle and then went unknown. The read
testbench waits for DOUT to reach 0xffff after SLEEP falls, and it printed wake_ns = 0 on the test
parameters in place of their 6.93 ns. The random testbench missed it, because it probes DOUT 1 ps
after each change.

DOUT now takes the sleep level from sleep_level, which the same block sets together with the wake
flag, and takes only an unknown or floating level from the pin itself, so a SLEEP left open still
gives an unknown DOUT. test_read_known_answer in tests/test_model.py checks the read testbench's
wake_ns against T_WAKE_NS.
