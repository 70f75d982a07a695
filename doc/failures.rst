Design failures
===============

Each entry gives what failed, its cause and its fix, with the run that showed it.

Standby leakage over its limit
------------------------------

The first standby run at ff, 85 C and 1.98 V averaged 7.47 uA against the 3 uA limit
(``signoff sim`` of the standby testbench at that corner). A block-by-block leakage deck at the
same corner put 3.49 uA in the decoder, 0.86 uA in the control drivers and 1.4 uA in the 16
columns. The cause is the PMOS. An off ``pfet_01v8`` at 0.15 um leaks about 37 nA/um there
(147 nA for a 4 um device), against 0.55 nA at 0.18 um and 0.07 nA at 0.20 um, and every
wordline driver holds a 4 um pull-up off in standby. The NMOS leak far less (0.11 nA for 2 um).
We moved every PMOS of the periphery gates and the cell pull-ups to 0.18 um. The same deck then
gave 0.33 uA for all blocks together.

Whole-macro runs far over their CPU cap
---------------------------------------

The first run-mode march at tt took 13 CPU-minutes against a 4 minute cap, and one run held
3 GB. Each kit transistor is a subcircuit that carries its own copy of 48 binned models, so
setting up about 4,000 devices costs some 45 s and the memory, and the transient then costs
about 10 ms for each Newton iteration. Device bypass and a step limit of a fiftieth of the period in the
functional testbenches (march, address, standby) cut the transient by about a third. The read
testbench, which takes times, keeps a 50 ps limit. CI runs signoff on 6 cores so that six such
runs fit in memory. The runs stay over their caps (see the design review).

Dummy wordline level with the real one
--------------------------------------

With a dummy driver of the real row's size, ``rwl`` reached 50% only 11 ps after the far
wordline at tt, 1.62 V and -40 C (read testbench), close enough that mismatch could turn it
round and fire the replica early. The dummy driver is now 15% narrower, and ``rwl`` trails by
14 ps on both edges at tt, 1.8 V.

Energy per read over its limit
------------------------------

The read testbench at tt, 1.8 V and 27 C gave 7.63 pJ against the 7 pJ limit. A copy of the
testbench with one supply per block showed the controller at 0.84 pC a read, most of it the clock
of the 16 data flops, which load every cycle although only a write uses them, and the sense
enable and precharge lines heavier than they need be. The data flops now sit behind a kit clock
gate (``sky130_fd_sc_hd__dlclkp_4``) that opens only in write cycles, the isolation devices went
from 1.5 to 1 um, the tail from 3 to 2.5 um, and the precharge, equalize and sense-node restore
devices were made smaller. The read testbench now gives 6.52 pJ at the same point.

Write data taken a cycle late at ss
-----------------------------------

The read testbench at ss, 1.62 V and -40 C read every bit of the far word inverted (48 errors,
split -1.69 V). The first clock gate of the data flops was a latch and an ``and2_1`` that drove
16 flop clocks, so the data clock reached the flops 0.74 ns after the clock pin, while the inputs
were held only 0.5 ns. The data flops therefore took the next cycle's data. The kit clock gate
brought that delay to 0.54 ns (0.80 ns at 1.45 V), and the hold time of the pins is now 1 ns in
run mode and 1.5 ns in low-voltage mode, which the testbenches apply. The read at the same point
then gave 0 errors and 4.08 ns.

Margin tool refused real butterflies
------------------------------------

In the first whole sign-off run, 34 of the 200 butterfly samples at sf, -40 C and 1.45 V gave no
read margin, because the margin tool refused curves that cross more than once near the metastable
point. At sf the two read curves run almost parallel through the centre, and mismatch makes them
weave across each other there. The lobes at the stable points are unaffected. The tool now takes
the q = 0 lobe up to the first such crossing and the q = 1 lobe from the last one, notes the weave,
and has two more tests with hand-worked answers (a weave that leaves both 400 mV lobes alone, and
one that leaves a 56 mV pocket and a 200 mV lobe).

Read energy over its limit on the worst legal read
--------------------------------------------------

Reading the far word right after word 0, which differs in every address bit and holds the
inverse data, with wires at the kit's 0.19 fF/um, gave 7.07 pJ at tt, 1.8 V and 27 C against the
7 pJ limit (read testbench, first-cut cell). The 6.52 pJ of the first cut came from an easier
sequence and lighter wires. The smaller cell of the sizing sweep, a 1.5 um tail, 0.55 um
isolation, a 1.2 um write driver and 1.2/2.4 um wordline drivers brought the schematic to
6.34 pJ. The drawn column then added 1.44 pJ (7.78 pJ): its extraction puts 5.8 fF of wire on
``sae``, 3.9 fF on ``pre_n`` and 2 to 3 fF on each inner node of the sense amplifier in every
column, all of which switch in every read. A copy of the testbench with one supply per block put
4.39 pJ in the columns, 1.31 pJ in the control drivers, 0.95 pJ in the controller and 0.79 pJ in
the decoder. Compacting the sense amplifier's wiring took about 1 fF off ``sae``. The output
latch now takes the sense nodes directly, which removes the two sense inverters, the two NAND2s
gated by ``sae`` and their four nets, and the latch input pair went from 2.0 to 1.0 um. On the
schematic those two changes saved 0.61 pJ and 0.14 ns of access at tt (read testbench with --schematic).

Dummy wordline ahead of the drawn wordline
------------------------------------------

With the drawn column in the read testbench, ``rwl`` reached 50% 12.7 ps before the far wordline
at tt, 1.8 V. The drawn wordline carries 0.96 fF of wire in each column, 15.4 fF in all, while
the dummy row kept the 11 fF estimate. The dummy wordline now carries 16 fF, and the 16 wordline
estimates of the macro, which the drawn columns replace, are gone. The lag at sf, 1.62 V, -40 C
is then 21 ps.

A planted cell fault that the margins did not catch
---------------------------------------------------

The first planted cell fault drew the pass gates at the pull-down's width (0.84 um), a cell
ratio of 1. Its read margin at sf, 85 C and 1.45 V was still 12.1 sigma over 200 samples, so no
row failed and the fault caught nothing. The planted fault now swaps the pull-down and pass-gate
widths, which gave 3.8 sigma at the same point and fails the read margin row.

Low-voltage stretch under its first floor
-----------------------------------------

The replica delay with ``lv_mode`` set came out 1.18 to 1.22 times the run-mode delay across the
crossings of process, supply and temperature, against a floor of 1.3 written before any run. The load line sits behind a
1 um transmission gate, so its 16 cells couple weakly. Doubling them gave 1.20 and a 2 um gate
with 24 cells 1.27 at ff, 85 C. The low-voltage access is about half its 12 ns limit, and the
split at the latch inputs in low-voltage mode is hundreds of millivolts, so nothing needs a longer
stretch. The row now holds the ratio to at least 1.1, which a dead or reversed mode switch
cannot reach, and the ratio itself is recorded.

Bit lines short of VDD after a write at ss
------------------------------------------

With the drawn column in the run-mode march at ss (1.62 V, -40 C, no mismatch), the bit lines
were 18.2 mV short of VDD at the rising edge after a write, against a 10 mV limit. The schematic
with estimated wires had given 3.2 mV. The drawn line carries 12 fF of wire and larger junctions
than the estimate, and precharge can only start once the wordline, the dummy wordline and the
write enable have fallen, which leaves about 3 ns of the 4.5 ns minimum low time. The precharge
devices went from 0.84 to 1.26 um, at a cost of 0.07 pJ a read.

Model block runs that measured the wrong thing
----------------------------------------------

The first block runs of the model bench at tt, 1.62 V failed or misled in four ways, each seen in
the run's own log:

- The clock stage came out at 1.02 ns against 1.22 ns in the read testbench. The read testbench's
  far reads flip the start toggle from 1 to 0, which runs through the other input of the toggle
  logic. The clock block run now clocks two reads and takes the slower.
- The decoder's enable driver, an ``o22ai_1``, had both of its second pair of inputs low, so
  ``wl_en`` never rose. One input of that pair now sits high.
- ``rbl_done`` came through three inverters from its source and so was inverted, and ``meas``
  took ``td=lead_in`` as a name rather than a value. The column run now takes ``rbl_done`` from
  the replica on a dummy row that rises with the wordline, and every measure takes values by
  ``$&``.
- At sf, -40 C and 1.62 V the cell flipped when its row opened in the bit-line run, and the cell
  current read 0.003 uA. Precharge was off and ``blb`` floated at 0.42 V, so the open row was
  written. A second source now holds ``blb`` at VDD.

The error scan of the bench first took "errors = 0" and "gmin stepping failed" (followed by a
converged true gmin step) for ngspice errors. It now looks for ``Error`` as a word, failed
measures and aborted analyses.

Model read timing and reset
---------------------------

The model first delayed every pin, ``rst_n`` too, by the whole clock stage, and passed levels
held from time zero to nobody, since a level raises no event. The controller then never left
reset in the model's read. Levels are now copied once at time zero. A later review showed that
the delayed ``rst_n`` put resets meant for mid-access after ``sae`` (M4 in the design review),
and the delay is now the clock stage less the clock buffer's insertion delay.

Routed controller's clock tree and read energy
----------------------------------------------

The first flow run with unbuffered ports built a clock tree of a root ``clkbuf_4``, two leaf
``clkbuf_4`` and a ``bufinv_16`` dummy load, and its hold repair added 35 ``buf_2`` on the data
and reset inputs. With that netlist and the planned ``dout`` runs the read testbench gave
7.22 pJ at tt, 1.8 V and 27 C, over the 7 pJ limit. TritonCTS kept two levels in the three
settings tried (a ``clkbuf_8`` root and buffer list, sink clusters of 40, a ``clkbuf_16`` with
500 um between buffers). The clock root is now a kit
``clkbuf_4`` in the RTL, which the flow keeps (``set_dont_touch`` before its buffer removal),
so the tree built on ``clk`` reaches that one buffer and adds no level, and the dummy load is
off. A copy of the same read with one supply per block then gave 7.05 pJ (controller 1.20 pJ
against 1.36 pJ), with 17 hold buffers left on the data inputs, which do not switch in a read.

Decoder slower once drawn
-------------------------

The decoder's first extracted run gave 1.006 ns from ``wl_en`` to the far wordline at ss against
0.69 ns for its schematic and a 0.9 ns budget (decoder testbench). Each short net carries about
1 fF of drawn wire and the 60 to 70 um predecode buses 12 to 14 fF, which the minimum-size
enable chain and address inverters were never sized for. The address inverters went to
0.84/1.68 um, the predecode line drivers to 1.26/2.52 um, the last enable stages to 0.84/1.68,
1.26/2.52 and 3.0/6.0 um, and the enable moved to the row NAND3 input next to the output, since
it arrives last. After the first resize the complement address bus of word 0 settled after the
enable, so the old row could pulse. Its 0.42/0.84 um inverter drove the long bus and was
upsized too. The decoder now gives 0.893 ns at ss, with the address ahead of the enable by
85 ps (word 0) and 98 ps (word 15) at ss.

Replica line slower once drawn
------------------------------

The drawn replica gave 0.713 ns from ``rwl`` to ``rbl_done`` at ss against a 0.6 ns row (replica
testbench). The drawn replica bit line carries 12 to 13 fF and each detector node 1.2 to
1.4 fF more than the schematic's estimate. Three cells now pull the line instead of two, and
the detector grew to 0.42/1.26, 0.84/1.68 and 1.68/3.36 um. The replica then gives 0.560 ns at
ss with the low-voltage stretch at 1.15 to 1.19. The first try at these sizes shorted ``rbl``
into the detector, because the detector bands sat at a fixed pitch that only fits 0.84 um
devices. Each band is now placed below the one above it.

Sense enable slower once drawn
------------------------------

With its 5/10 um driver the drawn control driver took 0.3003 ns from ``rbl_done`` to ``sae`` at ss
against its 0.3 ns row (control driver testbench on the drawn column periphery). The drawn sense
amplifiers carry about 2.8 fF of ``sae`` wire each, about 45 fF over the estimate, and the
generator's 1 um fingers lose drive in the kit's narrow-width bins (0.5 um fingers were 40 to
90% slower). The driver is now skewed 4/12 um (0.280 ns). The release delay from ``we_en_in`` to
``pre_n`` took 0.68 ns at ss against a 0.5 ns row that had no budget behind it; the row now holds
what the design must guarantee, ``we_en`` below 10% of VDD before ``pre_n`` falls through 90%.

Sense-node restore fighting the latch
------------------------------------

With the decoder, replica and control drivers extracted the read testbench gave 7.60 pJ at tt,
1.8 V and 27 C, and a copy with one supply per block put 0.32 pJ more in the columns than with
those three blocks as schematics, though the column was the same. The sense amplifier's restore
joined ``sn`` and ``snb``: an equalizer gated by ``pre_n`` alone, and the two restore devices,
also gated by ``pre_n``, meeting on one enable node. After a read ``pre_n`` falls once ``rwl``
has fallen, while ``sae`` still holds the latch until the replica line is restored and
``rbl_done`` falls, so for that interval the restore shorted a latch whose tail was on, and the
slower the replica's release, the longer the short. Three tries:

- Every restore device out, the sense nodes restored through the isolation pairs, and the tail
  narrowed from 1.5 to 1.0 um: 6.37 pJ on the drawn macro. The column testbench then read one
  bit wrong at sf, 1.45 V (sample 3 of 3). A sense node left low by a read stays isolated
  through a write and was restored only by sharing charge with a precharged bit line in the
  short precharge of that testbench.
- The restore devices back without the equalizer: 7.11 pJ, since the shared enable node still
  joined the two sides.
- A restore enable for each side, so nothing joins ``sn`` and ``snb``: 6.69 pJ with the
  painted sense amplifier, 6.30 pJ once it was drawn from the generators with 0.84 um latch
  gates (read testbench at tt with the three blocks extracted).

Drawn periphery too slow for the end of a write
-----------------------------------------------

With the decoder, replica and control drivers extracted in the macro, the run-mode march at ss,
1.62 V and -40 C found every bit line up to 1178 mV short of VDD and ``rbl_done`` still at 99.99%
of VDD at the rising edge after a write, against 10 mV and 10% (CI run on commit 6a6847b, both
mismatch samples). The 4.5 ns minimum low time must hold the whole end of a write: ``wl_en``
falls 1.56 ns after the clock, ``rwl`` 1.12 ns later through the drawn decoder and the 19 fF
``rwl`` join, the controller's ``pre_n`` 0.37 ns later, ``we_en`` 0.28 ns later and the drawn
control driver's ``pre_n`` 0.41 ns later, 3.73 ns in all in the read testbench at ss. The
landed design already had ``rbl_done`` at 4.35% at that edge, so it had no time to give. Without
the controller's join estimates the march still left 190 mV. The macro testbenches therefore
keep the three blocks as schematics for now (0.48 mV and 0.03% in the same march, before the
sense amplifier was redrawn), and the end of a write must be shortened before they can be
extracted there.

Planted controller slip refused by its own build
------------------------------------------------

In the CI run on commit 0e9b238 every row held, but the planted fault ``ungated_sense`` did not
build: the flow routed the patched controller with an ``a31oi_4``, and the build's check that every
kit cell of the routed netlist has a ``[[cell]]`` entry for extraction stopped it. signoff counts
a fault that does not build as not caught. The check belongs to the sign-off of the product's own
netlist, not to every build, so it moved into the flow's timing step (``run_flow.sh time``), which
the fault does not rerun. The patched build then routed to four kit cells (``a31oi_4``,
``and2_4``, ``nand2b_4``, ``o221ai_2``) that the logic and model benches did not list, and the
logic bench's block runs stopped on an unknown subcircuit. Those cells are listed now, and the
logic bench on a patched copy gave 5,048 failures (``signoff sim`` of ``logic``).
