| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| clock edge to DOUT at 50%, worst corner (extracted array) | at most 6 | 1.512 | ns | ss temp=70.0 | 1.512 | 1.512 | met on the schematic |
| stretch: clock edge to DOUT at 50% (extracted array) | at most 3.5 | 1.512 | ns | ss temp=70.0 | 1.512 | 1.512 | met on the schematic (stretch) |
| WL at 50% to the Q and QB crossing, worst corner (extracted array) | at most 4 | 0.1402 | ns | ss temp=70.0 | 0.1402 | 0.1402 | met on the schematic |
| lowest RBL of a read of 1 above the sense trip, worse of column 15 and inner column 8 with both neighbours reading 0 (transistors, extracted array in the macro) | at least 0.15 | 0.6859 | V | ss temp=70.0 | 0.6859 | 0.6859 | met on the schematic |
| lowest DOUT of a read of 1 as a share of VDD, worse of column 15 and inner column 8 (transistors, extracted array in the macro) | at least 0.85 | 0.9995 | share of VDD | ss temp=70.0 | 0.9995 | 0.9995 | met on the schematic |
| at the end of a write at row 15, column 15: PCHB at 90 % of VDD falling, less the later of WL15 and the column's WCLK at 10 % (transistors, extracted array in the macro) | at least 0 | 0.3652 | ns | ss temp=70.0 | 0.3652 | 0.3652 | met on the schematic |
