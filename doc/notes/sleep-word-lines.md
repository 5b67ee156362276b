# Word lines through sleep entry and exit

The clamps (row_driver MN9 and MN10) release as soon as SLEEP falls, while the row drivers' supply VDDP is still near 0 V, so a word line that floats for the first few hundred millivolts of the ramp could glitch. None does. The highest WL or RWL stays under 0.4 % of VDD through the exit at every corner and under 0.15 % through the entry, against the rows' limit of 10 % and goal of 5 %, so no always-on gate holds the clamps until VDDP is up.

The figures come from sleep_wake and sleep_entry, run once at each corner with `signoff sim` on the extracted array and the schematic periphery, with T_WAKE_NS set to 12 ns for these runs. In the wake, RE is high and A is 15 from the start, so a glitch on RCLK would raise RWL15. The exit window runs from the start of the run, VDDP at 0 V, to the first rising edge of CLK. The entry window runs from SLEEP at 10 % rising, tOH after the falling edge of a read at row 15, to 15 ns later.

| Corner | Exit, highest line | Line, and when after SLEEP at 50 % | VDDP at the first edge | Entry, highest line |
|---|---|---|---|---|
| tt | 4.8 mV (0.27 %) | RWL5, 1.5 ns | 1.001 VDD | 1.7 mV (0.09 %) |
| ss | 3.8 mV (0.24 %) | RWL15, 3.2 ns | 1.000 VDD | 0.9 mV (0.05 %) |
| ff | 7.4 mV (0.37 %) | RWL15, 1.2 ns | 1.001 VDD | 2.5 mV (0.13 %) |
| sf | 4.5 mV (0.28 %) | RWL15, 2.9 ns | 1.000 VDD | 1.9 mV (0.11 %) |
| fs | 5.4 mV (0.34 %) | RWL1, 1.9 ns | 1.001 VDD | 0.8 mV (0.05 %) |

In sleep, before SLEEP falls, every line sits under 0.3 mV. The exit peaks come within about 3 ns of SLEEP at 50 %, well before VDDP reaches 95 % (3.4 to 6.0 ns), so a shorter committed t_wake leaves them inside the window.
