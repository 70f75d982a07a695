Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working cases by hand
from the kit's Liberty tables and model cards. A second reading of the plan and the specification
added three cases (R1 to R3). Each fault below held for the plan, was fixed there, and is owed the
test or run named. "Runs" says whether that test runs in CI today.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 20 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Runs
   * - DR1
     - A clock-gated ``wl_en`` leads ``addr_q`` by 0.2 to 0.45 ns against one gate of dummy
       predecode, so the old row pulses and takes the new row's data in a write.
     - Breaks function
     - ``wl_en`` comes from the ``start_t`` toggle flop on the address flops' clock, and the
       decoder delays it through six gates against four on the address path.
     - march prints ``wordline_peak_pct``; rows ``wordline_peak_run`` and ``wordline_peak_lv``
       hold it under 10% of VDD. read prints the stage times.
     - Yes
   * - DR2
     - A replica wordline taken straight from ``wl_en`` fires the replica as the real wordline
       is only half up, leaving about 100 mV of split, and releases precharge early.
     - Breaks the model, degrades margin
     - A seventeenth dummy row drives ``rwl`` with a driver 15% weaker than a real row's, so
       ``rwl`` trails every wordline on both edges. Precharge and driver release key on ``rwl``.
     - read prints ``replica_lag_ns`` (rows ``replica_lag_run``, ``replica_lag_lv``, at least 0)
       and ``split_mv`` (rows ``split_read_run``, ``split_read_lv``, at least 120 mV).
     - Yes
   * - DR3
     - A 120 to 300 mV split window cannot hold because a 16-cell bit line swings fully within
       a nanosecond, and the bit-line energy assumed 300 mV.
     - Energy line wrong
     - Only the 120 mV floor is held. Energy is budgeted at full swing. read prints
       ``replica_ns``, from which the low-voltage stretch is taken.
     - read at every corner and mode. replica_stretch prints the ratio of the replica delay
       with ``lv_mode`` 1 and 0 at 1.45 V in one run (row ``lv_stretch``, at least 1.1, recorded
       at every corner: 1.17 to 1.24).
     - Yes
   * - DR4
     - With no minimum low time, a write followed by a read meets unrestored bit lines and a
       replica still low.
     - Breaks function at legal timing
     - Minimum low time 4.5 ns (run) and 10 ns (low voltage), minimum high time 5 and 12 ns.
       The march runs at the minimum period and low time, the read at the minimum high time.
     - march prints ``restore_mv`` and ``rbl_done_at_edge_pct`` at the edge after every write
       (rows ``restore_run``, ``restore_lv``, ``replica_idle_run``, ``replica_idle_lv``).
     - Yes
   * - DR5
     - ``sae`` fired in writes, and ``sa_iso`` and ``we_en`` were unordered, so a write could
       overwrite ``dout``.
     - Breaks the ``dout`` hold
     - ``sae = rbl_done & read_q``, ``we_en`` is gated after ``sa_iso``, ``sa_iso`` falls at
       the next edge after precharge.
     - read holds the far word on ``dout`` through the two writes of inverse data and the idle
       cycle after each read of it and prints ``dout_hold_pct`` (rows ``dout_hold_run``,
       ``dout_hold_lv``, ``dout_hold_fast`` at ff, 1.98 V, 85 C, at most 10%). The controller
       bench around the model checks that ``sae`` never rises in a write or idle cycle and that
       ``dout`` holds (row ``logic_bench``). The planted fault ``ungated_sense`` sets ``read_q``
       in writes and must fail that row.
     - Yes
   * - DR6
     - Unreset latches give unknown ``dout`` and can rest metastable in a noiseless transient.
     - Blocks the reset test
     - ``rst_n`` forces ``dout`` to 0 through the output latch's third input. read writes both
       words first and reads both polarities. standby resets, writes a checkerboard, stops the
       clock and settles before it averages.
     - read prints ``bits_switched`` (rows ``outputs_switch_run``, ``outputs_switch_lv``, 16),
       standby prints ``node_difference_pct`` (row ``standby_hold``, at least 90%). power_up
       starts the 16 output latches and two cells a column both ways, resets with the clock
       running and counts outputs not at 0 (row ``power_up_dout``, ss and ff). The Icarus reset
       test drives every input unknown, low and high, with the clock running and held, and counts
       controller outputs and ``dout`` that are unknown or off their reset level (row
       ``logic_reset``).
     - Yes
   * - DR7
     - A minimum cell has a weaker-lobe sigma of at least 39 mV, and a longer pass gate lowers a
       narrow device's threshold.
     - Margin rows at risk
     - The first cut took pass gates of 0.8 um and pull-downs of 1.6 um. The sizing sweep
       (C4) then picked the smallest cell with 8 sigma on both margins.
     - butterfly and write_margin, 200 samples, five corners, both temperatures. The sweep over
       widths and lengths with the DC run of threshold and on-current is ``make sizing-sweep``,
       results committed, outside CI.
     - Yes
   * - DR8
     - The CPU caps add to 274 CPU-minutes, and a whole-macro march may take 6 to 16.
     - Misses the CI aim
     - KLU, bypass, few saved nodes, a 200 ps step limit in the functional benches and 50 ps in
       read. Measured times are below.
     - The CI run itself.
     - Yes
   * - DR9
     - The model had no stage for the gate from ``rbl_done`` to ``sae``.
     - Model rows at risk
     - read prints ``sense_enable_stage_ns`` as its own stage. The model's column block run
       measures ``rbl_done`` to ``sae`` as its own stage (``sense_enable_ns``).
     - Rows ``model_run``, ``model_lv`` (model bench).
     - Yes
   * - DR10
     - Bench buffers and loads on the macro supply inflate standby.
     - Inflates a figure
     - Bench drivers and loads sit on ``vbench``. standby averages the macro supply alone.
     - standby
     - Yes
   * - R1
     - A decoder slip that ignores ``addr[3:2]`` aliases words 0, 4, 8 and 12, which hold equal
       checkerboard data, so the march passes with 4 usable words. Swapped outputs of equal parity
       pass too.
     - Escapes every row
     - The address testbench writes each word with only its own bit set and reads all 16 back.
     - Row ``address_unique`` at tt.
     - Yes
   * - R2
     - Nothing holds the 120 mV split or the sense amplifier's 20 mV offset sigma, and two
       mismatch samples of 16 amplifiers rarely show a 3 sigma fault.
     - Production fails pass
     - Rows on the march split at every corner and mode, and a fixed-seed Monte Carlo offset
       testbench of the sense amplifier.
     - Rows ``split_run``, ``split_lv`` (at least 120 mV) and ``sense_offset`` (sigma at most
       20 mV, 50 samples at each corner).
     - Yes
   * - R3
     - The clock reaches the flops late, so inputs need hold time that no table gave, and
       benches that switch mid-cycle never show it.
     - Wrong access at legal-looking timing
     - Setup and hold at the pins are specified for each mode (README). The march and address
       testbenches hold each input valid only from the setup time before its edge to the hold
       time after it and drive the inverse level outside that window. The read testbench moves
       each input once, at the hold time.
     - march and address at every corner they run. The controller's flow times the same
       figures as input delays at the slow and fast corners (rows ``flow_setup_slack``,
       ``flow_hold_slack``).
     - Yes

Review of the first circuit
---------------------------

The first cut was read as netlists and waveforms, and the plan was changed (read, bit cell,
budgets, CPU). The change was read once more by a reviewer who had no part in it (F1 to F5).

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 20 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Runs
   * - C1
     - At ss, 1.62 V, -40 C ``sae`` rose 0.94 ns after the wordline, 0.56 ns of it in the
       controller's and2 and two inverters.
     - Costs access time
     - ``sae = rbl_done AND read_q`` is a NAND2 and an inverter in the control driver, and the
       controller sends ``read_q``. The replica line and that gate are one budgeted path.
     - read prints ``replica_to_sense_ns`` (rwl to ``sae``), the stage times and the lowest
       bit-line level of each read (``bitline_low_readN_mv``) at every corner and mode.
     - Yes
   * - C2
     - ``split_mv`` was ``bl - blb`` at ``sae``, the whole supply, a node the latch never sees.
     - Row tests nothing
     - The split is taken between ``sn`` and ``snb`` as ``sae`` crosses 0.2 VDD. The value as
       ``sae`` reaches 0.8 VDD, where the isolation has closed, is printed beside it
       (``split_close_mv``).
     - Rows ``split_run``, ``split_lv``, ``split_read_run``, ``split_read_lv`` (at least 120 mV)
       on that figure, in march and read.
     - Yes
   * - C3
     - Read energy was taken on word 15 after word 14 with 0.1 fF/um wires. The far word after
       word 0 holding the inverse data, with wires at 0.19 fF/um, gave 7.09 pJ.
     - Binding row fails
     - The read testbench reads word 15 right after word 0, which differs in every address bit
       and holds the inverse data. Wires outside the column are at 0.19 fF/um. Smaller cell,
       lighter ``sae``, tail, isolation, write driver and wordline drivers, a 1.0 um latch pair
       and an output latch set by the sense nodes themselves.
     - Row ``read_energy`` at tt on the extracted column: 6.84 pJ in the CI run on commit
       5ec54f8, under the 7 pJ limit and over the 6.3 pJ budget.
     - Yes
   * - C4
     - The cell held 26 and 21 sigma of read and write margin against 6.
     - Area and energy wasted
     - The sizing sweep (``make sizing-sweep``) picked 0.84/0.46/0.42x0.18 um, the smallest cell
       with 8 sigma on both margins at its worst corner and temperature: read 13.0 sigma at sf,
       85 C, write 8.12 sigma at fs, 85 C.
     - Sizing sweep, results committed. Rows ``read_margin`` and ``write_margin``.
     - Rows yes, sweep no
   * - C5
     - ``sense_offset`` held the bit lines with sources while the tail was already on.
     - Figure does not describe the circuit
     - The testbench precharges the loaded bit lines, lets them float, sets the split through a
       small coupling capacitor and takes ``sae`` from the control driver's own gate.
     - Row ``sense_offset`` (sigma at most 20 mV, 50 samples, every corner): 14.2 mV at tt,
       the worst corner, in the CI run.
     - Yes
   * - C6
     - With one lobe gone the margin tool printed 0 for both lobes.
     - Wrong report
     - The tool finds the surviving stable point and prints its lobe.
     - Margin tool tests snm-1.11 and snm-1.12 (one lobe gone, the other 8/35 V, both orders).
     - Yes
   * - C7
     - 17,000 lines of generated stimulus were committed.
     - Waveforms in the tree
     - ``make`` writes them into ``build/stimulus/``.
     - None needed
     - n/a
   * - C8
     - At ss the run-mode march left 7.9 mV of restore shortfall and ``rbl_done`` at 5.7% at the
       next edge, while the configuration's comment called the shortfall a few uV.
     - Thin margin, wrong comment
     - Comment mended. Precharge widened for the drawn bit line (see F2).
     - Rows ``restore_run`` and ``replica_idle_run`` at ss: 2.96 mV and 4.35% of VDD in the CI
       run, with mismatch.
     - Yes
   * - C9
     - The whole CI took 57 to 65 minutes on six workers.
     - CI at risk
     - Per-run options were profiled (see CPU time below). None that kept the figures cut the
       march by more than a few percent, so the corners, samples and patterns stand. Seven macro
       runs go at once, since one holds 2.7 GB, and the column's configuration runs beside them.
       The whole CI took 65.4 minutes.
     - The CI run, timed.
     - Yes
   * - F1
     - Ending the wordline from ``rbl_done`` cannot stop the bit lines short of full swing.
     - Budget would not close
     - No early wordline end. Bit lines budgeted at full swing.
     - read prints ``bitline_low_readN_mv`` for each read.
     - Yes
   * - F2
     - With real wire loads the restore at the 4.5 ns minimum low time was estimated at 16 to
       25 mV.
     - Own rows fail at legal timing
     - The drawn column left 18.2 mV at ss with 0.84 um precharge devices. They are now
       1.26 um.
     - Rows ``restore_run``, ``restore_lv``, ``replica_idle_run``, ``replica_idle_lv``.
     - Yes
   * - F3
     - The latch gains 1.5 to 3 times between the tail turning on and the isolation closing.
     - Split row too kind
     - Split taken as ``sae`` crosses 0.2 VDD, the value at isolation close printed apart.
     - Split rows, ``sense_offset``.
     - Yes
   * - F4
     - A fast-off gated by the registered read would reopen the row under a reset.
     - Would break a reset in mid-read
     - Moot, there is no fast-off.
     - None
     - n/a
   * - F5
     - 0.25 ns from ``rbl_done`` to ``sae`` needs about 15 fF on ``rbl_done``.
     - Budget line unreachable
     - Replica line and ``sae`` gate budgeted as one 0.85 ns path. The NAND2 adds about 5 fF
       to ``rbl_done``.
     - read prints ``replica_to_sense_ns`` at every corner.
     - Yes

Review of the model and the controller bench
--------------------------------------------

The model, its block runs and bench, and the controller's bench and reset test were read by a
reviewer who had no part in them, before they gated CI. The reviewer ran the model bench at tt in
both modes, compared each stage with the transistor read's, and patched copies of the controller
with slips. Each stage of the model came within 10 ps of the transistor read's own stage at tt
(1.62 V run mode and 1.45 V low-voltage mode), the model's access is exactly the sum of its
stages, and no figure is copied or typed in. The faults found are below (M1 to M8).

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 20 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Runs
   * - M1
     - ``sa_iso = write_q | read_q`` isolates the sense amplifiers in reads. The transistor read
       of that controller reads 32 bits wrong, and the controller bench passed it.
     - Check too weak
     - The model reads an unknown word when ``sa_iso`` is high as ``sae`` rises, and the bench
       checks that ``sa_iso`` is low as ``sae`` rises in a read.
     - The slip gives 7,270 failures in a patched copy (``logic_bench``).
     - Yes
   * - M2
     - The reset test checked only for unknown levels once the clock had run, so
       ``wl_en = window`` and ``wl_en = window & (read_q | pending)`` passed.
     - Check too weak
     - The expected levels in the first read and write after reset count as well.
     - The two slips give 12 and 30 (``logic_reset``) in patched copies.
     - Yes
   * - M3
     - Reset was released only in the clock-high phase. ``stop_t`` reset to 1 loses the first
       access after a release in the low phase, and passed.
     - Check too weak
     - Resets are released in the high and the low phase.
     - The slip gives 20 failures and 8 unknown outputs in a patched copy.
     - Yes
   * - M4
     - The model delayed ``rst_n`` by the whole clock stage, so resets counted as mid-access
       reached the controller after ``sae``.
     - Check too weak
     - ``rst_n`` is delayed by the clock stage less the clock buffer's insertion delay (a block
       figure), which keeps the release's distance to the flops' clock. Reset offsets are
       fractions of the model's access time, and a reset counts as mid-access only inside it.
     - The bench requires three resets in mid-access and prints their count.
     - Yes
   * - M5
     - The model's split was a bit-line ramp clipped at VDD (1,620 mV at tt, 1.62 V) against the
       specification's 120 mV at the latch inputs, where the transistor read gives 587 mV.
     - Check too weak
     - The ramp is clipped at the split that the column block run measures at the latch inputs
       as ``sae`` crosses a fifth of VDD (``isolation_split_mv``).
     - model bench
     - Yes
   * - M6
     - The clock block run fired ``rbl_done`` at a fixed 4.5 ns, before ``wl_en`` rose at ss,
       1.45 V and -40 C, and the run failed.
     - Breaks the model at ss
     - ``rbl_done`` fires at 8 ns, which holds for a clock stage up to about 4.8 ns (2.65 ns at
       that corner).
     - model_corners sweep
     - No
   * - M7
     - No two rows could ever overlap, since each row's select followed the address at one delay.
     - Check cannot fail
     - Each row's select rises and falls after the decoder block run's own delays
       (``address_ns``, ``address_fall_ns``).
     - With a deselect slower than the select (0.35 against 0.30 ns, typed in for the test), a
       controller that holds ``wl_en`` across the edge gives "two wordlines high" 1,173 times in
       run mode in a patched copy. The block runs at tt give 0.17 against 0.30 ns, so the old
       row is off before the new one opens.
     - Yes
   * - M8
     - The read testbench's stage figures leave out the 42 ps from ``wl15`` to ``rwl``, so they
       add up to 3.199 ns against an access of 3.241 ns.
     - Cosmetic
     - None. The model's decoder stage runs from ``wl_en`` to ``rwl`` and is compared with that
       span of the read, not with ``decoder_stage_ns``.
     - 
     - 

Slips that still pass the controller bench, with no harm shown in the transistors: ``done_t``
clocked by ``rwl``, ``we_en = write_q & wl_en`` and ``read_q <= ~we``.

Review of the whole-macro plan
------------------------------

The sections of the plan on the drawn macro and the 64-word variant were read by one reviewer
who had no part in them, with the built design beside them (column rebuilt, the controller's
flow run with the planned constraints, transistors counted). L5 concerns the 64-word variant,
which is not built yet, and is held for it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 20 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Runs
   * - L1
     - The plan swapped the pitches (2.54 um is along the wordline, 3.42 um along the bit line,
       rows mirrored in pairs), so decoder slices, ``din_q`` pins and replica cells would miss
       their partners by up to 21 um.
     - Breaks function
     - Every drawn block reads the pitch and the wordline heights from the drawn column
       (``layout/ebers_decoder.tcl``, ``layout/ebers_replica.tcl``,
       ``layout/ebers_control_driver.tcl``), and the controller's pins come from the column's
       and control driver's labels (``tools/block_ports.py``, ``flow/pins.tcl``). Decoder slices
       are a mirrored pair on 6.84 um, one replica cell a row. Cell area is given as its pitch,
       8.69 um2.
     - LVS of each block's configuration; the joins on paper below. The macro's own LVS comes
       with the macro script.
     - Partly
   * - L2
     - Zero hold at the pins costs about 40 delay cells, 0.35 pJ a read and 2.5 ns of setup.
     - Fails read_energy
     - Pin hold stays 1 ns (run) and 1.5 ns (low voltage), timed as the minimum input delay
       in ``flow/ebers_ctrl.sdc``. One ``buf_2`` of hold repair is left in the routed netlist.
     - flow bench (rows ``flow_hold_slack``, ``flow_setup_slack``); read_energy on the routed
       netlist
     - Yes
   * - L3
     - The routed controller adds a clock tree and a buffer on every input: about 0.54 ns of
       access and 0.36 pJ a read before any drawn wire.
     - Fails read_energy and the access budget
     - ``DONT_BUFFER_PORTS``, and the clock root is a ``clkbuf_8`` in the RTL that the flow keeps,
       with no tree behind it (see the design failures). The read was measured on the routed
       netlist with the ``dout`` runs, one supply per block, before the rest was drawn (below).
     - read_energy, read_energy_budget, access_run, access_run_budget on the routed netlist
     - Yes
   * - L4
     - ``dout`` from the column's foot to a bottom-edge pin must cross the control drivers and a
       controller routed up to met5 under met4 and met5 stripes.
     - Breaks function
     - The controller routes on met1 to met3 (``MAX_ROUTING_LAYER``) with met1 rails and no grid
       above them (``flow/pdn.tcl``), so met4 is free over it for the ``dout`` runs, which are
       loaded in the macro netlist at 5 fF each meanwhile.
     - flow bench (0 routing markers with met3 as the top layer); the joins on paper below;
       the macro's DRC and LVS come with the macro script
     - Partly

Review of the landed design
---------------------------

The landed design was read as netlists, layout scripts, testbenches and waveforms after a whole
``.ci/run`` in a fresh clone. Each case below was fixed at its cause.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 20 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Runs
   * - D1
     - The column painted every device by hand, and no file said so.
     - Specification not met
     - Every transistor outside the bit cell is placed with the kit's generator (``device`` in
       ``layout/ebers_draw.tcl``): the column's write driver, precharge and sense amplifier, and
       the decoder, replica and control drivers. The bit cell stays painted, and the README
       gives the reason.
     - DRC and LVS of every drawn block's configuration; ``grep -c 'device ' layout/*.tcl``
     - Yes
   * - D2
     - The cell area was given as its bounding box, 10.3 um2.
     - Wrong figure
     - The README and datasheet give the pitch, 2.54 by 3.42 um, 8.69 um2, with the bounding
       box beside it.
     - README, datasheet
     - No
   * - D3
     - The README's results table began some 150 lines down.
     - Results hidden
     - A short table of the binding rows follows the block diagram.
     - README
     - No
   * - D4
     - The transistor testbenches simulated one controller netlist and the flow timed another.
     - Two designs signed off
     - ``make controller`` routes the controller and writes ``build/ebers_ctrl.spice`` from the
       flow's ``6_final.v``; the ``flow`` bench times that routed block, and the old synthesis
       script is gone.
     - flow bench and every macro row, on the same netlist
     - Yes
   * - D5
     - Read energy 6.84 pJ left 2.3% under the 7 pJ limit before the rest was drawn.
     - Binding row at risk
     - Measured on the routed controller with the ``dout`` runs, then pulled back (below).
     - read_energy, read_energy_budget
     - Yes
   * - D6
     - The plot targets called gnuplot, which nothing installed.
     - Plots not remade
     - The plot targets check for gnuplot and for ``$PYTHON_EXE`` with ``klayout`` and stop with
       the command that installs what is missing; the README names both. ``make plot-offset``, ``make plot-access`` and ``make plot-column`` ran on a clean clone of
       commit 6a6847b with gnuplot installed. The first two wrote their PNGs byte for byte as
       committed, and the third drew the column as it is now.
     - each plot target on a clean clone
     - No

Read energy before and after the drawn blocks
---------------------------------------------

The read testbench was run at tt, 1.8 V and 27 C on copies of the macro netlist that give each
block its own supply (``signoff sim`` of ``read``, the worst legal sequence). Figures are in pJ a
read, the mean of the two far-word reads.

.. list-table::
   :header-rows: 1

   * - Design
     - Controller
     - Control drivers
     - Decoder
     - Replica
     - Columns
     - Total
   * - Routed controller with the flow's own clock tree, ``dout`` runs at 5 fF, decoder, replica and
       control drivers as schematics
     - 1.36
     - 1.09
     - 0.80
     - 0.16
     - 3.81
     - 7.22
   * - The same with one clock root kept by the flow
     - 1.20
     - 1.09
     - 0.79
     - 0.16
     - 3.81
     - 7.05
   * - Decoder, replica and control drivers drawn and extracted
     - 1.23
     - 1.18
     - 1.10
     - 0.22
     - 4.02
     - 7.75
   * - Write driver and precharge from the generators, output buffer 0.6/1.2 um
     - 1.23
     - 1.12
     - 1.08
     - 0.22
     - 3.95
     - 7.60
   * - The same with the decoder, replica and control drivers as schematics, for comparison
     - 1.19
     - 1.04
     - 0.71
     - 0.15
     - 3.63
     - 6.73

The columns' 0.32 pJ between the last two rows, with the column unchanged, came from the sense
amplifier's restore joining ``sn`` and ``snb`` while ``sae`` held the latch (Design failures,
"Sense-node restore fighting the latch"). With a restore enable for each side, a 1.0 um tail
and join estimates for ``addr_q``, ``wl_en``, ``rwl`` and ``rbl_done``, the whole read testbench
gives 6.69 pJ with the three blocks extracted (no split run), and 6.30 pJ once the sense
amplifier is drawn from the generators with 0.84 um latch gates. Extracted, the three blocks
leave the bit lines unrestored at the end of a write at ss (Design failures, "Drawn periphery
too slow for the end of a write"), so the signed-off macro keeps them as schematics for now,
and its read energy is 5.96 pJ at tt in the CI run on commit 0e9b238. The decoder's enable moved into its low predecode lines, so rows
became NAND2, cut the decoder's own read from 1,085 to 882 fJ in its testbench and passed its
rows, but the enable then led the low address bits at the predecode by only 13 to 42 ps at
tt, ss, ff and sf (35 to 75 ps before), so it was set aside.

Joins on paper
--------------

The drawn blocks were laid out on paper in the plan's floorplan, in the column's coordinates
(x from column 0's left edge, y from the array's bottom): decoder at x -52.8 to 0 with its
dummy row over the array up to y 58.6, 16 columns at x 0 to 40.64 down to y -32.2, replica
beside column 15 at x 40.64 to 45.64 from y -19.5 to 55.3, control drivers under the columns at
y -37.6 to -32.2, controller under them at y -75.7 to -37.6. Each join was checked for a straight
run or one L on two layers.

.. list-table::
   :header-rows: 1

   * - Join
     - Path
     - Finding
   * - ``wl0`` to ``wl15``, ``rwl`` into the replica
     - decoder's right edge to column 0 and the dummy row's end to the replica's left edge, met1
     - Straight. The decoder's ``rwl`` sits at y 55.21 and the replica's at 55.12, so the two
       met1 ends overlap by 0.17 um only. The replica script should read the decoder's label.
   * - ``pre_n``, ``read_q``, ``sa_iso``, ``we_en`` into the control drivers
     - controller's top edge straight up to the drivers' bottom pins, met2
     - Straight by construction, the pins are placed from the drivers' labels.
   * - Control driver outputs into the columns
     - met2 stubs on the drivers' top edge, up to a met3 line across the 16 columns at each
       port's height, down by a via stack onto each column's met1 port
     - One L. The via stacks need met2 clear at x 1.27 of each column at those heights.
   * - ``din_q[i]`` to column i
     - controller's top edge, through the control driver strip, to ``din`` at y -5.2
     - Not clear. The strip's own met2 stubs land on the din tracks of columns 4 and 14
       (x 11.57 to 11.83 against 11.70, 36.81 to 37.07 against 37.10), so two controller pins
       sit two tracks aside and need an L, and the crossing of the strip and of the column's
       periphery must be on met3 under the met3 control lines. The strip should keep met2
       channels at every column's ``din`` x, or ``din`` should move to the column's foot.
   * - ``dout[i]`` to its pin
     - straight down on met4 from the column's port at y -30.8, over the control drivers and the
       controller, which use nothing above met3
     - Straight. The met4 straps must keep off x = 0.93 + 2.54 i.
   * - ``addr_q``, ``wl_en`` into the decoder
     - controller's left edge, met3 left to the decoder's bottom pins at x -51.2 to -28.8, then
       met2 up to y -20.65
     - One L, 55 to 75 um long against the 40 um estimated in the netlist. A predecode placed
       over the controller's left end would shorten it.
   * - ``rbl_done`` to the control drivers and the controller
     - replica's bottom pin at x 42.74 down on met2, met1 or met3 into both right edges
     - Two Ls on one vertical run.
   * - ``rwl`` to the controller
     - from the dummy row's far end down beside the replica to the controller's right edge
     - One L, about 100 um, estimated at 19 fF.
   * - ``pre_n`` into the replica
     - replica's pin on its bottom edge at x 44.94
     - Not reachable by one L: the pre_n line runs across the columns at y -8.9 and the
       replica's foot lies between. The pin should move to the replica's left edge at the
       columns' ``pre_n`` height.
   * - ``lv_mode``, ``rst_n`` to their pins
     - ``lv_mode`` straight down from the replica's foot beside the controller; ``rst_n`` up
       beside the controller to a met3 line across the columns at y -26.1
     - Straight and one L.

The floorplan's bounding box is about 98 by 134 um, 13,200 um2, against the plan's 8,000 um2
budget for the macro. The decoder's predecode (52 um wide) and the controller (38 um tall under
the whole width) take most of the excess.

CPU time
--------

The whole ``bash .ci/run`` on commit 0e9b238 (fresh clone, empty HOME, 7 macro workers beside one
worker for the four block configurations) took 74.3 minutes of wall time and 483 CPU-minutes of
user time, against 90 minutes and 480 CPU-minutes asked for, so the CPU bound is missed by
3 minutes. Per bench, each run timed from its deck to the end of its log (one ngspice thread a
run, so wall time is about CPU time):

.. list-table::
   :header-rows: 1

   * - Runs
     - Count
     - Mean
     - Longest
     - CPU-minutes
   * - march, both modes
     - 21
     - 14.3 min
     - 21.4 min
     - 300
   * - read
     - 22
     - 4.9 min
     - 7.3 min
     - 108
   * - sense_offset, one sample
     - 250
     - 8 s
     - 11 s
     - 34
   * - model, both modes
     - 2
     - 5.5 min
     - 6.8 min
     - 11
   * - butterfly and write_margin, one sample each
     - 4,000
     - 0.2 s
     - 0.3 s
     - 13
   * - address, standby, logic
     - 3
     - 4.4 min
     - 6.2 min
     - 13

The march grew from 12.2 to 14.3 minutes a run since the last CI run: the routed controller, the
join estimates and the redrawn column's periphery add nodes, and the block configurations ran
beside the seven macro workers. The runs below are from the earlier CI runs and stay as a record.

Earlier CPU records
-------------------

Times from the whole ``bash .ci/run`` on commit 5ec54f8 in a fresh clone, signoff on 7 cores for
the macro beside 1 core for the column, each run timed from the writing of its deck to the end of
its log. A run is one ngspice thread, so its wall time is its CPU time. The model, logic and flow
benches and the two faults planted with them come from the run on commit 765c05b, timed from the
command's start to the end of its log (the flow uses two cores).

.. list-table::
   :header-rows: 1

   * - Runs
     - Count
     - Mean
     - Longest
     - CPU-minutes
   * - march, run mode
     - 11
     - 12.2 min
     - 15.0 min
     - 134
   * - march, low-voltage mode at 1.45 V
     - 10
     - 13.7 min
     - 16.2 min
     - 137
   * - read, run mode at 1.62 V and 1.8 V
     - 12
     - 2.7 min
     - 2.8 min
     - 32
   * - read, low-voltage mode at 1.45 V
     - 10
     - 5.0 min
     - 5.2 min
     - 50
   * - address
     - 1
     - 6.2 min
     - 6.2 min
     - 6
   * - standby
     - 1
     - 3.7 min
     - 3.7 min
     - 4
   * - power_up
     - 4
     - 1.1 min
     - 1.5 min
     - 4
   * - sense_offset, one sample
     - 250
     - 11 s
     - 19 s
     - 46
   * - replica_stretch
     - 10
     - 25 s
     - 28 s
     - 4
   * - butterfly, one sample, with the margin tool
     - 2,000
     - 0.3 s
     - 0.5 s
     - 10
   * - write_margin, one sample
     - 2,000
     - 0.3 s
     - 0.4 s
     - 10
   * - column, one sample
     - 30
     - 68 s
     - 84 s
     - 34
   * - model, run mode and low-voltage mode
     - 2
     - 263 s
     - 331 s
     - 9
   * - logic, block runs in both modes and Icarus
     - 1
     - 146 s
     - 146 s
     - 2
   * - flow
     - 1
     - 60 s
     - 60 s
     - 2
   * - faults ``reversed_mode_switch`` and ``ungated_sense``
     - 2
     - 125 s
     - 150 s
     - 4

The macro's configuration took 438 CPU-minutes and the whole CI run 65.4 minutes of wall time,
under the 75 minutes asked for, against 57 to 65 minutes for the first cut with fewer benches.
With the model, logic and flow benches the whole run on commit 765c05b took 60.4 minutes of wall
time and 410 CPU-minutes of user time. A whole-macro run holds 2.7 GB, so seven run at once in
24 GB beside the column's one.

The march was profiled at tt with ngspice's ``rusage`` before any change: 44 s of set-up,
then 9,699 time points (1,507 rejected) and 50,942 Newton iterations in 620 s, 449 s of it in
device evaluation. No option that kept the figures cut much. Without the step limit the run was
slower, and so it was with gear integration or with ``vntol`` and ``abstol`` loosened. Moving
the inputs' mid-cycle change onto the falling clock edge, which removes two breakpoints a cycle,
saved 4.5%. ``trtol=20`` saved 17%, but moved the unselected wordline peak from 0.85% to 0.62%
of VDD, so it was not taken. In the read testbench a step limit of a fiftieth of the period
instead of 50 ps halved the low-voltage run and moved the access time by 5% (100 ps: 2%), so
the 50 ps stays. The rebuilt sense offset testbench first took 30 s a sample. It now holds the
column's wordlines low with one driver instead of a whole decoder, which brought it to 11 s.
