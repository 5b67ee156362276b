Design review
=============

The plan of Ciestor was read by reviewers who had no part in it, each working concrete cases
through it. Every fault they could show is listed below with its failing case, its
severity, the fix that was made and the test or run that now covers it. No limit of the
specification was eased.

The first ten cases (DR-1 to DR-10) come from the review of the plan before any design work.
DR-11 to DR-13 come from a second reading of the plan and the specification. They were then
checked by simulation where a part exists. DR-14 to DR-22 come from the review of the plan for the
drawn array, the model and the datasheet, and from reading the release 0.1 netlists and runs.
DR-23 to DR-37 come from the review of the plan for release 0.4 onward and of the built macro
(its drawn array, DRC, LVS and extraction, and its benches and the claims made from them).
DR-32 (revised) and DR-38 to DR-43 come from the review of the plan for the 64-word
organisation of release 0.7 and of the release 0.4 testbenches. Findings that a later release covers say which release, and stay open until it is built.

Cases and their cover
---------------------

.. list-table::
   :header-rows: 1
   :widths: 7 12 35 24 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - blocks the specification
     - The kit's sf corner has the fast NMOS and the slow PMOS, and fs the reverse. A write sized
       at sf and cold would be the easiest case, and a cell sized for 500 mV there can miss 300 mV
       at fs and 0 °C.
     - sf is held at 1.62 V and 70 °C and fs at 1.62 V and 0 °C. The write, the write time and
       the read stack are sized at fs and cold, the keeper, hold and leakage at sf and hot.
     - Rows write_margin and hold_snm (30 mismatch samples at each of the five corners), function
       and the access figures at all five corners.
   * - DR-2
     - risks a row
     - A checkerboard word depends only on the parity of its row, so two aliased rows of equal
       parity, or DIN and DOUT bits swapped two columns apart, read back with no error.
     - The function bench runs the 64-cycle march (ascending write, ascending read and write of
       the inverse, descending read). The unique bench writes 16 words that differ by row and by
       column.
     - Row unique (own, tt). The planted fault decoder_a3_as_a2 feeds A2 to both inputs of the
       upper predecoder and must fail that row.
   * - DR-3
     - risks a row
     - A read of 1 has no DOUT edge to time, and its floating RBL droops by charge sharing,
       leakage and coupling from a neighbouring RBL that falls.
     - read_ns is taken from the read of 0 only. The access bench reads a 1 at row 15 with the
       neighbouring columns reading 0 and prints the lowest RBL and DOUT.
     - Own rows read1_margin and read1_dout at every corner, on the extracted array (0.681 V and
       0.9994 of VDD at the worst corner in the final CI run).
   * - DR-4
     - minor
     - Inputs that change at the falling clock edge reach the write drivers and predecoders before
       the word line falls, so a row can be written with the wrong word for a few hundred ps.
     - Inputs change only in the middle of the low phase, and the pins' hold and setup times are
       stated.
     - Every macro testbench changes its inputs 5 ns after the falling edge. Own rows
       setup_address, hold_address, setup_data and hold_data at every corner (see DR-18).
   * - DR-5
     - minor
     - Write drivers turning on while the precharge is still partly on crowbar every column, and
       the written cell sees a pseudo-read as WL rises.
     - WCLK and RCLK are gated by PCHBF, the precharge gate after it has crossed column 15. PCHB
       falls only after a replica of the row driver path has fallen.
     - Own rows decoder_rise_margin and decoder_fall_margin at all five corners, the access
       write at fs, and row supply.
   * - DR-6
     - risks a row and CI
     - The whole macro is simulated many times, and at a 50 ps step the function testbench alone
       nears the 30-minute limit of one run.
     - Testbenches step at 100 ps, save only the nodes that a figure needs and solve with KLU.
       The access testbench runs six cycles and takes the sense trip from a slow ramp in its own
       transient. Faults are aimed at a row that runs once.
     - CPU time and peak memory of each testbench, and the time of the whole CI run, in the
       README.
   * - DR-7
     - risks a row
     - Lengthening the access device first to cut leakage halves its drive and costs 0.15 to
       0.25 V of write margin at fs, while the off pull-up carries most of the cell leakage.
     - Pull-ups are pfet_01v8_hvt and are lengthened first. Access and read devices keep short
       channels.
     - Rows write_margin and standby.
   * - DR-8
     - risks a row
     - A testbench that does not set its starting state can measure from a metastable cell, from
       a cell already in the target state, or from the wrong cycle.
     - Every testbench sets the opposite state and checks that the difference of Q and QB
       exceeds 0.9 VDD with the right sign before it measures. The write margin prints 0 mV where
       the cell does not flip by WL = VDD.
     - wmargin, access, standby and power testbenches print an error and void the run on a wrong
       state. pytest cases on the extractors cover a cell that never flips and a wrong start.
   * - DR-9
     - minor
     - A capacitance-only extraction misses the resistance of a word line drawn in poly, so the
       extracted read access would read about 12 % fast.
     - WL, RWL and the supplies are drawn in metal, with poly only inside a cell.
     - The array layout (WL and RWL in metal 1, poly gates inside each cell only), its LVS in
       signoff/ciestor_array.toml, and the extracted read_access row.
   * - DR-10
     - blocks closing the corners
     - The plan had no crossing runs, which the specification requires before the corners count
       as closed.
     - Each block's shortest testbench runs at ss 1.62 V 70 °C, ff 1.62 V 70 °C, sf
       1.98 V 70 °C, fs 1.98 V 0 °C and with the passives against the transistors. The
       periphery's wire resistors are the kit's metal resistors, so that the passive crossings
       move them.
     - `make crossings` and its record, Crossings (outside CI).
   * - DR-11
     - risks a row
     - In a write, if the replica were driven from CLK alone while WCLK had no CLK term, the
       precharge would turn on while WL and the write drivers were still on, and a weak cell
       could flip back after a good write.
     - clock_gen takes CLK directly into the WCLK, RCLK and replica gates, so every word line
       clock falls with CLK, and PCHB stays high until the replica row has fallen.
     - Own row decoder_fall_margin at all five corners (0.125 ns at ff to 0.325 ns at ss,
       schematic, `signoff sim signoff/ciestor.toml decoder` at each corner). In the macro, own row
       precharge_after_write times the end of the write at row 15, column 15: PCHB at 90 %
       falling comes 0.116 ns (ff) to 0.344 ns (ss) after the later of WL15 and WCLK at 10 %
       (access testbench in the clean-clone CI run of 2026-12-25, extracted array).
   * - DR-12
     - risks a row
     - Read access, write time, standby and model agreement are specified on the extracted
       array, but a configuration of kind models simulates the schematic array, so these rows
       could pass while the drawn array is slower or fails LVS.
     - The access and standby measurements print read_ns, write_ns and array_ua only where the
       first definition of ciestor_array in the run's cell netlist is Magic's extraction. On the
       schematic array they print read_ns_schematic, write_ns_schematic and array_ua_schematic,
       which no row judges. A cell netlist with no ciestor_array fails the run.
     - Rows read_access, write_time and standby, measured on the extracted array. pytest cases
       on the detection (extracted, schematic, a mark above another subcircuit, no array, no
       netlist). model_read waits for the model (row model).
   * - DR-13
     - risks a row
     - A 1 read at an interior column with both neighbours reading 0 gets coupling from two
       falling RBLs. If its RBL dips below the sense trip, the half keeper turns off and DOUT is
       captured as 0, and no row limited the read of 1.
     - The access testbench also reads a 1 at column 8 while columns 7 and 9 read 0, beside the
       read at column 15 with column 14 reading 0.
     - Own rows read1_margin (lowest RBL at least 0.15 V above the sense trip) and read1_dout
       (lowest DOUT at least 0.85 VDD) at every corner, on the extracted array.
   * - DR-14
     - blocks the specification
     - A read-path slip in a leaf cell reaches the model's block runs and the macro alike, so
       model_read barely moves and every row still passes.
     - The model bench also prints datasheet_error_pct, its read access against the model run on
       the committed parameters of the corner (model/params, written by make model-params). The
       planted read-path fault swaps the widths of the sense stage's first inverter.
     - Own row datasheet_read, now at every corner (DR-26). The fault sense_widths_swapped is
       now aimed at the short model_sense row (DR-35), which it failed with 6.8 to 12.5 %
       against 5 % at every corner in the CI run of release 0.4, and with 30.9 to 49.7 % on the
       low-leakage sense stage of release 0.5.
   * - DR-15
     - risks a row
     - A deck that includes the array while the sign-off also supplies it defines ciestor_array
       twice, and a command testbench gets no name mapping onto the flat extraction.
     - ciestor_array is listed in signoff/ciestor.toml and no deck includes a listed level.
     - pytest test_decks: every deck of each configuration, with its includes and the listed
       cells, defines each subcircuit once. pytest test_model_bench: every deck that the model
       bench composes defines each subcircuit once, includes no listed cell and probes nothing
       inside the array, and its cells are set by writing them. Row model_read at every corner.
   * - DR-16
     - risks a row
     - With the array's layout key set, every testbench would simulate the extracted array, and
       no run would check the schematic macro that the function rows name.
     - The function and unique testbenches place ciestor_schematic, the same periphery around
       ciestor_array_schematic (written by scripts/make_array.py) and its estimated wires. The
       access, standby and power testbenches place ciestor, which takes the listed array.
     - Rows function_tt, function and unique on the schematic copy. Rows read_access,
       write_time, read1_margin, read1_dout and precharge_after_write on the extracted array.
   * - DR-17
     - risks CI
     - The release 0.1 CI run took 31 to 38 minutes against the aim of 30, and release 0.2 adds
       DRC, LVS, extraction, a layout fault and the extracted array.
     - The macro testbenches step by up to 1 ns between edges in place of the 100 ps cap. The
       access testbench holds the step under 10 ps for 3 ns after each timed edge by 25 ps
       breakpoints, so each timed figure lies within 0.5 % of a 5 ps reference (the 100 ps cap
       was 5 to 20 % off). Sign-off runs seven jobs, as memory allows at 2.9 GB a macro run.
     - CI time and its parts in the README. The note on the transient step gives every figure
       and CPU time before and after.
   * - DR-18
     - minor
     - DIN gates the write stacks directly, so a DIN change just after the falling edge still
       pulls a bitline while WCLK and WL are high. Setup and hold taken on the address alone
       would miss it.
     - The timing testbenches move A, WE and RE against both edges on clock_gen and the decoder,
       and DIN and WE on one column. Release 0.4 judges them by the characteriser's rule of DR-23,
       which gives DIN a hold of +0.074 to +0.137 ns, the worst input at the falling edge at every
       corner.
     - Own rows setup_address, hold_address, setup_data, hold_data, output_hold and
       capture_margin at every corner, and the note on the timing testbenches.
   * - DR-19
     - risks a row
     - At ngspice's default gmin about half of the 5.6 nA standby figure at ff was gmin.
     - The standby testbench sets gmin to 1e-16 and checks every cell's state at both ends of its
       window. Runs at 1e-16 and 1e-17 give the same figure within 0.02 %.
     - Row standby (signoff/ciestor.toml and signoff/ciestor_array.toml), and the note on
       standby and gmin.
   * - DR-20
     - risks the product
     - A whole-macro idle run draws about 61 nA at tt 37 °C and 4.3 µA at ff, set by the
       periphery's off drivers, against a few nA for the array.
     - In release 0.5 every periphery device that holds the full supply while the macro idles
       is a pfet_01v8_hvt at 1.5 times its old width (the sense pull-up at 6 um over a stack of
       six minimum NMOS, to keep its trip). The whole idle macro falls to 0.286 nA at tt 37 °C and
       4.42 nA at ff, of which the array is 0.197 and 2.42 nA. The datasheet splits the idle
       current by block at tt 37 °C and ff 70 °C, before and after, and plots the array and the
       periphery against temperature. The power-gated retention mode is not built.
     - Own rows idle_macro (whole idle macro at ff, at most 100 nA, goal 30 nA) and
       idle_macro_body (tt 1.8 V 37 °C, at most 5 nA, goal 1 nA), on the extracted array with
       gmin 1e-16 and every cell preset and checked at both ends of the window; standby_model
       (model I_standby within 15 % of the idle macro at ff); the datasheet's standby section and
       the note on the leakage budget.
   * - DR-21
     - risks LVS
     - Rows mirrored in pairs leave separate VDD and VSS rails, so the extracted array would
       have several supply nets against one in the schematic.
     - Every VDD and VSS rail is strapped in metal 2 at the west and east edges of the array.
     - LVS of ciestor_array in signoff/ciestor_array.toml.
   * - DR-22
     - risks a row
     - The locked hold_snm and write_margin rows had no corners, so they ran at tt only.
     - The lock now lists all five corners on both rows, and the project's duplicate rows are
       gone.
     - Rows hold_snm and write_margin.
   * - DR-23
     - risks the datasheet
     - A DIN change at the falling edge left the written cell at 0.21 VDD of \|Q - QB\| at tt, and
       the timing point still passed, because it judged the cell's state 4 ns later only.
     - A timing point passes only if the written cell reaches \|Q - QB\| of at least 0.9 VDD with
       the right sign by the time WL falls to 10 % and stays there, every other cell keeps its
       state, a read is captured right by the falling-edge flip-flop, and read access and write
       time grow by no more than 10 % against inputs that change mid low phase.
     - Own rows setup_address, hold_address, setup_data and hold_data at every corner (margin
       of the signed figure against the 5 ns that the inputs are given), printed by the model
       bench's timing runs. pytest cases of a near-metastable write that must fail.
   * - DR-24
     - risks the datasheet
     - The timing sweep ended at -1 ns and clamped the figure at 0, so most data figures were the
       end of the sweep. The address bench had no cells, so a glitch on an unselected word line
       or a cut-short selected line passed, and judge_address had no test.
     - The address bench carries a column of 16 cells with its flip-flop on the decoder's word
       lines and checks them. Each boundary is bracketed by a pass and a fail, resolved to 20 ps
       and reported signed.
     - Rows as DR-23. pytest cases for judge_address on known answers, a glitch on an
       unselected line and swapped WL and RWL, and the boundary search on a known step in both
       orders.
   * - DR-25
     - risks a row
     - standby_model compares a sum in which the periphery is 99.94 %, so an I_cell 100 times too
       large moves it by about 6 %, and the committed currents were never compared.
     - The model bench also holds 256 I_cell against the idle macro's array ground current, and
       compares the model's I_standby with the one on the committed parameters.
     - Own rows cell_standby (at most 15 % at ff) and datasheet_standby (every corner).
   * - DR-26
     - risks a row
     - datasheet_read ran at fs alone, on the reason that fs has the slowest read stack, while ss
       is slower (t_bitline 0.603 against 0.534 ns), and the committed timing of four corners and
       every committed current went unchecked.
     - datasheet_read runs at every corner, and datasheet_standby does the same for I_standby.
     - Own rows datasheet_read and datasheet_standby at every corner.
   * - DR-27
     - risks a row
     - Only read_ns, write_ns and array_ua were withheld on a schematic run, so the read of 1,
       the precharge gap, the supply current and the model's reference would pass on the
       schematic array while the documents call them extracted.
     - Every figure that a document calls extracted is printed under a name with _schematic when
       the run's array is the schematic, and the model bench checks which array it simulated.
     - pytest cases on the access, supply and model bench figures with a schematic cell netlist.
   * - DR-28
     - minor
     - The documents said that WE and RE together leave the array undisturbed, while both word
       lines of the addressed row rise, so the word takes DIN.
     - The README and the plan say it as the datasheet does.
     - Own row column_we_re: the column bench raises WE and RE together and checks that the
       addressed cell is written and every other cell keeps its state.
   * - DR-29
     - risks a row
     - RBL lies 0.31 um from the next column's BL (4.80 fF of RBL8's 14.76 fF), so a write of 0
       in column 9 pulls the floating RBL8 down by about 0.26 V at fs.
     - The access bench prints the lowest RBL and DOUT of a column beside one written to 0. In
       release 0.5 the VSS and RBL tracks are swapped (RBL at 3.90 um, VSS at 4.305 um, one
       metal 1 jog from the N7 drain), so VSS lies between RBL and the next column's BL, whose
       coupling to RBL8 falls to 0.61 fF in the extraction.
     - Own rows write_neighbour_rbl (at least 0.15 V above the sense trip) and
       write_neighbour_dout (at least 0.85 VDD) at every corner, on the extracted array, with
       DRC and LVS of the array.
   * - DR-30
     - risks a row
     - Column 15 has no BL16 beside it, so RBL15 is the lightest read bitline and read access
       was timed on the best case. The extraction is capacitance only.
     - The access bench times the read of 0 at column 15 and at column 8 and reports the worse
       as read_ns.
     - Row read_access (columns 15 and 8 within 1.4 ps of each other at every corner in the CI
       run of release 0.4; after the track swap of release 0.5 column 8 reads 8 to 9 ps later and
       sets the figure). One access run at tt on Magic's resistance extraction of the swapped array
       read 2.6 % and wrote 4.9 % slower than on the capacitance-only extraction, recorded in the
       note on the resistance extraction. The other corners were not run with resistance.
   * - DR-31
     - risks a row
     - The schematic copy's estimated wires assume a 5.0 by 4.0 um cell and coupling to the next
       RBL, while the extraction gives WL 22.8 fF, RWL 17.8 fF and coupling to the next BL.
     - In release 0.5 the wire loads of the schematic copy are taken from the extraction of the
       drawn array: WL 23.1 fF, RWL 18.1 fF, BL 11.8 fF, BLB 10.1 fF and RBL 15.1 fF in all, with
       the couplings of RBL to its own BLB and to the next column's BL written out.
     - Rows function and unique on the schematic copy, and the note on the array's wire loads,
       in which the loads of the schematic copy match the extracted array within 1 % by charge.
   * - DR-32
     - risks the 64-word organisation
     - With a 4:1 column mux every write half-selects three quarters of the row.
     - First planned as a half-select bench with the unselected columns held by their precharge;
       replaced by the revised case below.
     - Closed by DR-32 (revised).
   * - DR-33
     - risks a row
     - The retention plan clamped DOUT to VSS against the DOUT inverter that drives it high.
     - The DOUT stage is a NOR2 of the sense output and SLEEP on VDDP (sense M8 and M10 in
       series, M9 and M11 in parallel), so in sleep its series PMOS is off and M11 holds DOUT at 0
       with nothing fighting. Only WL, RWL and PCHB are clamped, each to the level that its driver
       gives in the low phase.
     - Own rows sleep_wake (t_wake), sleep_wake_read (first read after wake), sleep_entry_dout
       (DOUT at most 0.1 VDD after entry) and sleep_entry_lines at every corner, on the extracted
       array. The planted fault sleep_dout_pmos_on_vss, the series PMOS's gate on VSS, must fail
       sleep_entry_dout. Rows output_hold and capture_margin recheck DOUT's rise through two PMOS.
   * - DR-34
     - risks CI
     - Moving the idle macro run into a command bench loses signoff's renaming, so it could not
       check its preset cells.
     - The idle macro run presets its cells and checks them at both ends of its window by their
       flat names in the extracted array.
     - Own rows standby_model and cell_standby at ff, and the pytest cases of the cell check.
       In release 0.6 the sleep current is a plain deck (sleep_current). The wake and entry runs
       are command benches, because their stimulus takes the corner's t_wake and tOH from the
       committed parameters, and each presets its cells and checks all 256 by their flat names
       in the extracted array (rows sleep_retention and sleep_entry_retention).
   * - DR-35
     - blocks the specification
     - A short bench that reruns the sense stage against the committed t_sense would move a
       schematic figure, not a figure of the model.
     - The model_sense bench writes the new t_sense into a copy of the committed parameters,
       runs the model in Icarus and prints its read access against the committed one.
     - Own row model_sense at every corner. The planted fault sense_widths_swapped must fail it.
   * - DR-36
     - risks CI
     - The two-core estimate was taken from wall times, while the benches add up to 150 to 210
       CPU minutes.
     - The CPU time and peak memory of every bench were measured, the cuts chosen from them, and
       the sign-off runs with jobs read from the cores and the memory.
     - The README's table of bench costs and its record of the CI run: 18 minutes of wall time
       and 95 CPU minutes at 7 jobs on eight cores for release 0.4, against 202 CPU minutes for
       release 0.3. The decoder fault is aimed at decoder_rows, which the bench now fails in place
       of stopping (4 wrong lines at every corner).
   * - DR-37
     - minor
     - An hvt header sized for a 10 ns wake leaks 2.9 nA at ff, and each wake costs about 21 pJ.
     - The header is a pfet_01v8 at L = 0.35, eight fingers of 4.5 um, with 4.0 pF of MOS
       capacitors on VDDP, sized for a droop inside 5 % of VDD in the access testbench at ss (note
       on the sleep header's size). The datasheet gives the wake's charge and energy and the
       shortest gap for which sleep saves energy at tt 37 °C and at ff.
     - Own rows sleep_macro (at most 10 nA at ff) and sleep_macro_body (at most 1 nA at tt
       37 °C) on the sleep_current testbench, sleep_wake (at most 20 ns) at every corner, and the
       datasheet's Retention mode section.
   * - DR-32 (revised)
     - risks the 64-word organisation
     - Holding the half-selected bitlines at VDD by their precharge leaves a read-like disturb with
       nothing to limit it: the half-select butterfly with BL and BLB at VDD is only 18.8 mV worst
       of 30 samples at sf and 26.5 mV at ff (half_select testbench, printed as snm_mv).
     - The half-selected bitlines float. No keeper holds BL or BLB, the precharge is off in every
       column before WL rises and on only after it falls, and the way gates turn on only the write
       drivers of the selected way. Each half-selected cell pulls one bitline down as in a read.
     - Own rows half_select (at least 0.5 VDD, worst of 30 samples at every corner),
       half_select_recovery (at least 0.9 VDD after the precharge is back) and x4_march_cells
       (every cell of rows 0 and 15 checked after each write of the short march, extracted
       array). In the CI run of release 0.7 the worst split of 30 samples was 0.822 VDD (ff,
       sample 7), every sample was back at its full split, and no cell of either row was wrong
       at any corner.
   * - DR-38
     - risks CI
     - The 64 x 4 testbenches cost about 60 CPU minutes as first planned, the 256-cycle march
       alone about 15, which takes CI past release 0.4's ceiling.
     - The full march is a make target (`make x4-march-full`), run once and recorded. CI runs
       the 128-cycle unique run at tt and the 32-cycle short march at every corner. The timing
       search starts from each input's committed boundary in model/params, so an unchanged
       circuit closes every bracket in its first run. The 64 x 4 macro runs on the extracted
       array start from their preset cells without an operating point.
     - The CI record in the README. The model bench took 2255 s over five corners against 3324 s
       in release 0.6, and `make x4-march-full` read 512 bits back with 0 errors at tt. The two
       clean-clone CI runs of release 0.7 took 35.5 and 41.5 minutes and 174 and 202 CPU minutes
       on eight cores, over the budget of 30 minutes and 170 CPU minutes, so the budget stays
       open on signoff/pending (ci_cpu_budget).
       Pinned to two cores with taskset, a clean-clone run ended SIGNOFF PASS after 94.0 minutes
       and 185 CPU minutes, inside CI's 120.
   * - DR-39
     - risks a row
     - A half-select margin taken as the other half's trip less the low node's peak needs the
       loop open, and an open copy draws other mismatch.
     - The figure is the lowest split (QB - Q for a 0, Q - QB for a 1) of the closed cell while
       WL is high, from its own transient, worse of a cell holding 0 and one holding 1, and the
       cell must be back at 0.9 VDD after WL falls.
     - Own rows half_select and half_select_recovery on the half_select testbench.
   * - DR-40
     - risks a row
     - A[1:0] drive nothing on the 16 x 16 address deck, and their paths (CS through way_gate
       against WCLK, CS through column_mux against the capture edge) are on no deck.
     - A 64 x 4 timing deck with the column predecoder, the way gates, two ways' columns on one
       word line, column_mux and the flip-flop.
     - Open until release 0.8 (x4_timing on signoff/pending).
   * - DR-41
     - risks a row
     - A physical checkerboard makes every 64 x 4 word 0000 or 1111, so a write driver on
       DIN[c mod 4] in place of DIN[c div 4] reads back clean.
     - A tt run of 64 words, each of which differs from every word one address bit away and
       which together tell every pair of data bits apart.
     - Own rows x4_unique and x4_unique_bits (0 errors of 256 bits at tt). A pytest test checks
       on the words themselves that the DIN slip, a swapped pair of data bits and an aliased
       address bit each change some word. The planted fault of the organisation is aimed at the
       shorter x4_blocks row (DR-38).
   * - DR-42
     - risks a row
     - The new leaves hold VDD in idle devices of their own, and no 64 x 4 run measured idle or
       sleep current.
     - The way gate is a pass gate, whose only device holding VDD in idle is the hvt PMOS of its
       CS inverter; the mux's NAND4 pull-ups are hvt. The 64 x 4 macro has the idle, sleep and
       retention rows of releases 0.5 and 0.6. The model's terms for the new leaves come with
       release 0.8.
     - Own rows x4_idle, x4_idle_body, x4_sleep, x4_sleep_body and x4_sleep_retention: 5.11 nA
       at ff and 0.348 nA at tt 37 °C awake, 2.84 nA and 0.254 nA in sleep, against 4.45, 0.289,
       2.80 and 0.248 nA for the 16 x 16 macro, with no cell wrong. The model terms stay on
       signoff/pending (x4_model).
   * - DR-43
     - minor
     - In the access testbench's read of 1 the other DOUTs, which read 0, zigzag above VDD for
       about 3 ns after they return high, outside the fine step.
     - The access stimulus holds its fine step over both edges of the read of 1 as well (six
       windows). A step study at ss against a fixed 5 ps run kept the windows: they follow the
       reference within 0.7 ps and 0.7 mV on every DOUT, while trtol=1 cost as much and still
       wobbled the low level by 9 mV (note on the access testbench's read of 1).
     - Row read1_dout and every access row, on the access testbench at every corner.
   * - DR-44
     - minor
     - At ff VDDP settles above VSS in sleep; DINB follows and opens the write stacks under
       precharged bitlines, so the macro draws more than with VDDP at VSS.
     - No text calls that figure a bound.
     - Datasheet, Sleep current.
