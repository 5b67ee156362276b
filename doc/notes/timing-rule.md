# Timing judged as a characteriser judges it

The timing testbenches used to pass a cycle when the cell held the written value 4 ns after the falling edge, or when the selected word line reached 90 % of VDD and no other passed 10 %. They swept each input 50 ps a cycle from 1.5 ns before an edge to 1 ns past it and printed any figure below 0 as 0, so the datasheet gave tSU = tH = 0 ns at every corner. That was optimistic. At tt a DIN change at the falling edge left the written cell at 0.21 VDD of |Q − QB| while WL15 was still high, and the cycle passed because the latch settled the right way later. Three of the four data figures were the end of the sweep, not a boundary.

A point now passes only if the written cell is at 0.9 VDD of |Q − QB| by the time its WL is down to 10 % of VDD and stays there, every other cell keeps its state, the flip-flop on DOUT captures the right value, and write time and read access grow by no more than 10 % against inputs that change in the middle of the low phase. The address testbench carries a column with a cell on every row and the flip-flop, so a glitch or a late or cut-short line shows in the cells as well as in the line levels. The search brackets every boundary with a pass and a fail, resolves it to 20 ps or better, and reports it signed. The testbenches and the search are described in the note on setup, hold and output hold.

## What moved at tt

Each figure is the signed boundary at the pins, in ns, from the schematic blocks at tt. The earlier rule's boundary is the last passing offset of its 50 ps sweep, taken from its post log, and it printed every one of them as 0.

| Input and edge | Earlier rule | Characteriser's rule | What fails first past the new boundary |
|---|---|---|---|
| A setup | -0.247 | -0.077 | write time 11 % long, because the word line rises late |
| WE setup | -0.346 | -0.256 | write time 11 % long |
| RE setup | -0.297 | -0.286 | read access 10 % long |
| A hold | -0.203 | -0.240 | RWL6 and RWL9 at 0.19 to 0.24 VDD unselected |
| WE hold | -0.103 | -0.131 | WL12 at 0.28 VDD in the idle cycle after a write |
| RE hold | -0.153 | -0.131 | RWL15 at 0.32 VDD in the idle cycle after a read |
| DIN setup | below -1 | -0.458 | write time 15 % long |
| WE setup, data testbench | below -1 | -0.266 | write time 11 % long |
| DIN hold | -0.304 | +0.105 | the cell at 0.83 VDD of the written value when WL15 is off |
| WE hold, data testbench | below -1 | -9.346 | the cell just under 0.9 VDD when WE leaves 0.65 ns after the rising edge |

DIN hold moved the most, from a change 0.3 ns before the falling edge to one 0.1 ns after it. DIN reaches the write stacks directly, while WCLK and WL15 stay high for a few hundred picoseconds after CLK falls, so a DIN change in that time starts to write the opposite value. The earlier rule looked only 4 ns later, by which time the cell had regenerated to the value it leaned to. The setups of DIN and WE had no boundary at all under the earlier rule, because a late write still ended with the right value. Timed from CLK, the late write is now seen as soon as it takes 10 % longer. The address holds moved by less than the earlier sweep's 50 ps step, and A's hold is now set by the unselected read lines of rows 6 and 9.

The worst figures at tt are a setup of -0.077 ns (A) and a hold of +0.105 ns (DIN), so an input may still change at the rising edge, but must be held 0.105 ns past the falling edge. Over the five corners the worst are a setup of -0.065 ns (A at ff) and a hold of +0.137 ns (DIN at sf), and the note on setup, hold and output hold gives every corner. The model takes these signed values, and the datasheet's tSU and tH are the worst of every corner.

## The model's window

The model now takes a signed setup and hold. The parameter writer accepts t_su_ns and t_h_ns down to -10 ns each, as long as they leave a window inside the 10 ns high phase (t_su + t_h above -10 ns), and every other parameter must still be above 0. An input change inside [rise - t_su, fall + t_h] makes DOUT unknown, and in a write also every word that the address can select.

| Case | What the model does |
|---|---|
| t_su below 0 | It takes the inputs \|t_su\| after the rising edge, so a change between the edge and that time sets the cycle's value. |
| t_h below 0 | A change in the last \|t_h\| of the high phase is let through. The model cannot know the falling edge in advance, so it takes the high phase to last as long as the one before, and checks that again at the falling edge. A change found too early then spoils the cycle from the falling edge on. The first cycle after start has no earlier high phase, and any change in its high phase spoils it. |

The model's testbench runs every setup and hold case with a setup of -0.243 ns and a hold of -0.317 ns, as well as with the positive test values, and pytest checks that a copy of the model that takes either negative value as 0 fails it.
