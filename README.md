# EBERS

EBERS is a 256-bit single-port SRAM hard macro, 16 words of 16 bits, for a SKY130 microcontroller.
A read or a write takes one clock cycle. The rising clock edge starts the access, and a replica
bit line times the read, so read data is valid a fixed access time after that edge. A static pin,
`lv_mode`, selects run mode (1.62 to 1.98 V) or low-voltage mode (1.45 to 1.65 V). Both modes
hold from -40 to 85 C.

The bit cell is a 6T cell whose two pull-down NMOS lie on one active strip, on the same side of
the n-well edge, with no shared contact. A well or implant mask shift then moves both pull-downs
together instead of turning into a systematic left-right threshold offset (Mann et al.,
"Non-random device mismatch considerations in nanoscale SRAM", Sections II and III). Extraction
gives capacitance only, so this property is held by the drawn layout and not by simulation.

Every analog block is hand-written SPICE on `nfet_01v8` and `pfet_01v8`. The controller is
SystemVerilog, placed and routed by the kit's OpenROAD flow, and every transistor testbench
simulates the flow's routed netlist with the kit cells' extracted layout. The column, decoder,
replica and control drivers are drawn in Magic from the kit's device generators. The macro
testbenches simulate the column extracted, and the other three blocks, for now, as schematics.

```
 clk rst_n ce we addr[3:0] din[15:0]                                lv_mode
   |                                                                    |
 +-v--------------------------+ addr_q, wl_en  +-----------------------+ |
 | ebers_ctrl                 |--------------->| ebers_decoder         | |
 | flops, start/stop toggles, |                | 2+2 NAND predecode,   |==> wl[15:0]
 | read_q, pre_n, sa_iso,     |                | NAND3 rows, drivers,  |
 |                            |<---- rwl ------| dummy row             |--> rwl
 |                            |<-- rbl_done -- ebers_replica (rwl, lv_mode) <--+
 +----------------------------+ pre_n read_q sa_iso we_en din_q[15:0]
              |  ebers_control_driver: sae = rbl_done AND read_q
              v
   16 x ebers_column: 16 x ebers_bitcell on bl/blb, ebers_precharge,
   ebers_write_driver, ebers_sense_amp (PMOS isolation, NAND output latch),
   drawn in Magic and simulated as its extracted netlist
              |
          dout[15:0]
```

## Main results

Binding rows of the specification, at the worst of the corners each covers, from the whole CI
run on commit 0e9b238 (see Results for what each figure simulated and for that run's verdict).

| Row | Limit | EBERS | Worst case |
|---|---|---|---|
| Read access, run mode at 1.62 V | at most 5 ns | 3.88 ns | ss, -40 C |
| Read access, low-voltage mode at 1.45 V | at most 12 ns | 5.96 ns | ss, -40 C |
| Read noise margin, mean over sigma, 200 samples | at least 6 | 13.0 | sf, 85 C, 1.45 V |
| Write margin, mean over sigma, 200 samples | at least 6 | 8.14 | fs, 85 C, 1.45 V |
| Standby leakage, clock stopped | at most 3 uA | 0.32 uA | ff, 1.98 V, 85 C |
| Energy per read, worst legal sequence | at most 7 pJ | 5.96 pJ | tt, 1.8 V, 27 C |
| Model access against transistors, run mode | within 15% | 2.0% | tt, 1.62 V |
| Model access against transistors, low-voltage mode | within 15% | 1.2% | tt, 1.45 V |
| Read access, stretch | at most 3 ns | 3.88 ns, unmet | ss, -40 C |

## Operation

Between accesses the bit lines and the replica bit line are precharged and every wordline is low.
At the rising edge the controller registers the inputs and flips a start toggle. The toggle,
compared with a copy taken at the falling edge, opens `wl_en` for the clock-high phase, and the
decoder delays `wl_en` through six gates against four on the address path, so only the new row
can rise. A seventeenth dummy row drives `rwl` across the array to the replica column, whose two
pulling cells discharge the replica bit line. When it trips the detector, `rbl_done` rises. In a
read the control driver's own NAND gate raises `sae` from `rbl_done` and the registered read, and
the controller drops `wl_en`. The sense amplifiers isolate themselves and resolve. Their sense
nodes set or reset the output latch directly, since in a read only the node on the falling bit
line can drop. In a write `sa_iso` isolates the sense amplifiers first,
`we_en` follows through a gate, and the wordline stays up until the falling edge. Precharge
returns only once `rwl` has fallen and the write drivers have let go. In low-voltage mode
`lv_mode` switches a second replica line onto the replica bit line, which stretches `sae`.

A 16-cell bit line swings fully within a nanosecond, so the bit lines are budgeted at full swing.
The split that the sense latch sees is the one between its inner nodes `sn` and `snb`, which the
PMOS isolation stops about a threshold under VDD. It is taken as `sae` crosses a fifth of VDD and
must be at least 120 mV, six times the 20 mV limit on the amplifier's offset sigma.

## Bit cell and column

The cell's two pull-downs and two pass gates lie on one NMOS strip, `bl | pass | q | pull-down |
vss | pull-down | qb | pass | blb`, with the pull-ups on a PMOS strip in the n-well above. The
cross-coupling runs in li1 with no shared contact. The sizes are the smallest that the sizing
sweep (`make sizing-sweep`) found with 8 sigma of read and write margin at 1.45 V at their own worst
corner and temperature.

| Device | W/L (um) |
|---|---|
| Pull-down | 0.84/0.15 |
| Pass gate | 0.46/0.15 |
| Pull-up | 0.42/0.18 |

The cell tiles at 2.54 um along the wordline and 3.42 um along the bit line, 8.69 um2 a cell,
with rows mirrored in pairs. Its bounding box with the n-well overhang is 10.3 um2, which is the
figure the column's configuration reports as `ebers_bitcell.area_um2`.

The column is drawn by `layout/ebers_column.tcl` in Magic at the cell's 2.54 um pitch: 16 cells,
mirrored in pairs about their supply rails, then precharge and equalize, write driver and sense
amplifier, whose latch pair sits side by side in one orientation. `make strip-check` reads the
drawn cell and fails unless both pull-downs and both pass gates lie on one active shape outside
the n-well with no contact joining poly to diffusion.

Every transistor outside the bit cell is placed with the kit's device generator
(`magic::gencell`, through `device` in `layout/ebers_draw.tcl`). The bit cell alone is painted:
its strip holds pull-downs of 0.84 um and pass gates of 0.46 um on one active shape, and the
generator draws each device on a diffusion of its own width, so no generated device can share
that strip with a device of another width.

The other drawn blocks keep to the array's two pitches, 2.54 um along the wordline and 3.42 um
along the bit line with rows mirrored in pairs, and their scripts read both, with the wordline
heights, from the drawn column.

| Block | Script | Drawn |
|---|---|---|
| Row decoder | `layout/ebers_decoder.tcl` | row slices on the 6.84 um period of a row pair, abutting the array on its left; predecode and enable chain below them; dummy row of pass-gate pairs over the top of the array, `rwl` at its far end |
| Replica | `layout/ebers_replica.tcl` | one replica cell a row beside column 15, so the replica line is as long as a bit line; the low-voltage load line beside it; precharge and detector at its foot |
| Control drivers | `layout/ebers_control_driver.tcl` | a strip under the 16 columns, inputs on its bottom edge, outputs on its top edge |

`make layout` writes every GDS into `build/`. Each drawn block has its own configuration in
`signoff/` (DRC, LVS, extraction and one or two short rows on the block alone). The macro's
configuration gives the column its layout, so every macro testbench simulates it extracted. The
decoder, replica and control drivers stay schematics there: extracted, they slow the end of a
write so much that at ss the bit lines and the replica line are not restored by the next edge
at the 4.5 ns minimum low time (`doc/failures.rst`), and this stands in the pending list. The
joins between blocks keep estimated wire loads (`cwire_*` in `spice/ebers_macro.spice`) at the
kit's first-metal figure until the macro itself is drawn.

| Block configuration | Rows on the block alone |
|---|---|
| `signoff/column.toml` | every cell written and read both ways, 5 corners, 1.45 and 1.98 V, 3 samples |
| `signoff/decoder.toml` | `wl_en` to the far wordline at most 0.9 ns; `rwl` behind the far wordline |
| `signoff/replica.toml` | `rwl` to `rbl_done` at most 0.6 ns; low-voltage stretch at least 1.1 |
| `signoff/control_driver.toml` | `rbl_done` to `sae` at most 0.3 ns into 16 columns; `we_en` off before `pre_n` |

![Column layout](doc/plots/column.png)

## Ports

| Pin | Direction | Function |
|---|---|---|
| clk | in | Rising edge starts an access |
| rst_n | in | Asynchronous reset, active low: controller idle, precharge on, `dout` forced to 0 |
| ce | in | Access enable, sampled at the rising edge |
| we | in | 1 writes, 0 reads, sampled at the rising edge |
| addr[3:0] | in | Word address, sampled at the rising edge |
| din[15:0] | in | Write data, sampled at the rising edge |
| lv_mode | in | Static: 0 run mode, 1 low-voltage mode |
| dout[15:0] | out | Read data, held through writes and idle cycles until the next read |
| vdd, vss | supply | One supply for array, periphery and controller |

| Clock and pin timing | Run mode | Low-voltage mode |
|---|---|---|
| Period, at least | 10 ns | 25 ns |
| High time, at least | 5 ns | 12 ns |
| Low time, at least | 4.5 ns | 10 ns |
| Setup of ce, we, addr, din before the rising edge | 0.5 ns | 1 ns |
| Hold of ce, we, addr, din after the rising edge | 1 ns | 1.5 ns |

`rst_n` is released within the same window as the other inputs. Inputs need hold time because
the controller's flops see the clock through its clock root, and the data flops through a clock
gate as well. In the flow's hold check at `ss_n40C_1v44` the data flops' clock arrives
1.16 ns after the clock pin (`build/flow/timing_lv.rpt`). The march and address testbenches drive each input to its value only from the setup time
before its edge to the hold time after it, and to the inverse level outside that window, so a
sample taken early or late reads wrong data.

## Model, controller bench and flow

`model/ebers_model.sv` is a real-number model of the macro with its pins. It runs the
controller's RTL itself, and puts the analog blocks in as delays and a bit-line ramp, one stage a
line:

| Stage | From, to | Block run |
|---|---|---|
| `clock_ns` | clock pin to `wl_en`, the slower of the two toggle directions | routed controller with its clock root, loaded by the decoder and control driver |
| `decoder_ns` | `wl_en` to the dummy wordline `rwl` | decoder, loaded by the replica |
| `replica_ns` | `rwl` to `rbl_done` | replica, driven by the decoder, loaded by the control driver |
| `sense_enable_ns` | `rbl_done` to `sae` | control driver into 16 drawn columns |
| `output_ns` | `sae` to the latest `dout` | 16 drawn columns reading word 15 after word 0 |

The access time is the sum of the five. The bit line falls at the cell current over the bit-line
capacitance (both from one drawn column) while the row is open, up to the split that the column
run sees at the latch inputs. A read with less than 120 mV of split at `sae`, two rows open at
once, or the sense amplifiers isolated gives an unknown word. The model bench
(`tools/model_bench.tcl`, bench `model`) writes the block decks of `model/blocks/` around the
sign-off netlist at the row's corner, supply and mode, runs them, runs the model's read in Icarus
on their figures, runs the transistor read testbench at the same point, and prints both access
times and their difference.

The controller bench (`tools/logic_bench.tcl`, bench `logic`) makes its own block runs at tt for
1.62 V in run mode and 1.45 V in low-voltage mode, then runs `logic/ebers_ctrl_bench.sv` around
the model in each mode: 3,000 fixed-seed random cycles of reads, writes and idle cycles at the
minimum period, reads after writes to the same and other words, back-to-back reads of
complementary addresses, and eight resets, at least three of them in mid-access, released in
both clock phases. It checks every read against a reference memory, the hold of `dout`, that
`sae` never rises in a write or idle cycle, that no two wordlines are high at once, and the order
of precharge, isolation and write enable. `logic/ebers_ctrl_reset.sv` drives every input of the
controller unknown, low and high, with the clock running and held, and counts outputs that are
unknown or off their reset level after reset.

The controller is placed and routed by OpenROAD-flow-scripts on sky130hd (`make controller`,
which runs `flow/run_flow.sh build build/flow`), at the slow (`ss_n40C_1v44`, low-voltage clock)
and fast (`ff_n40C_1v95`, run-mode clock) corners. The block is as wide as the 16 columns, routes
on met1 to met3 only and has met1 rails with no grid above them, so the macro's met4 straps and
`dout` runs can cross it. Its ports are not buffered. Its pins sit where the macro joins them
(`flow/pins.tcl`): `din_q[i]` under column i, the column controls under the control driver's
inputs, the decoder's inputs on the left edge and `rwl` and `rbl_done` on the right, with the
column pitch and port positions read from the drawn blocks (`tools/block_ports.py`). One kit
`clkbuf_8` in the RTL is the clock root. The flow keeps it (`flow/keep_clock.tcl`) and builds no
tree behind it. The routed netlist (`6_final.v`) is written out as SPICE by
`tools/ctrl_netlist.tcl` in the RTL's port order, and that netlist is the controller of every
transistor testbench. The bench `flow` then times the routed design with its parasitics at each
corner alone, with a 5% derate. The input delays are the pin setup and hold above. Every output
must settle within the clock stage that the access budget leaves it (1.15 ns in run mode,
4.95 ns in low-voltage mode).

## Results

The macro testbenches simulate the drawn column as its extracted netlist (capacitance only),
the routed controller and the testbench drivers as extracted kit cells, the decoder, replica and
control drivers as their schematics (the drawn devices' sizes with junction estimates, but no
wire), and the joins between blocks as wire estimates at the kit's 0.19 fF/um. signoff
therefore reports the macro rows "on the schematic". The bit-cell margins and the sense
amplifier's offset come from schematics. Figures marked "sign-off" come from the whole
`bash .ci/run` on commit 0e9b238 in a fresh clone with an empty HOME (`signoff run` of every
configuration, 74 minutes), at the worst corner of those each row covers. In that run every row
of every configuration was met, and the column, decoder, replica and control-driver
configurations ended in SIGNOFF PASS. The macro's ended in SIGNOFF FAIL on one item: the planted
fault `ungated_sense` did not build, because the flow script's check that every routed kit cell
is listed for extraction refused the patched netlist. That check now runs in the flow's timing
step. The routed slip also uses four kit cells that the logic bench's block runs did not list,
so they are listed now. On a patched copy the logic bench then gave 5,048 failures; the whole
CI was not rerun after these two mends. The datasheet
(`doc/datasheet.rst`) gives the same figures as minimum, typical and maximum for each mode.

| Figure | Limit | EBERS | Worst case | Run |
|---|---|---|---|---|
| March errors, run mode, every corner, 2 mismatch samples | 0 | 0 | all | sign-off |
| March errors, low-voltage mode at 1.45 V, every corner, 2 samples | 0 | 0 | all | sign-off |
| Address uniqueness errors | 0 | 0 | tt | sign-off |
| Column alone, extracted, errors at 1.45 and 1.98 V, 3 samples | 0 | 0 | all | sign-off, `signoff/column.toml` |
| Read access time, run mode at 1.62 V | at most 5 ns (budget 4.6) | 3.88 ns | ss, -40 C | sign-off |
| Read access time, low-voltage mode at 1.45 V | at most 12 ns (budget 7.5) | 5.96 ns | ss, -40 C | sign-off |
| Read access time, stretch | at most 3 ns | 3.88 ns, unmet | ss, -40 C | sign-off |
| Read access time, typical | | 2.36 ns | tt, 1.8 V, 27 C | sign-off, read testbench of the energy row |
| Energy per read, worst legal sequence, controller included | at most 7 pJ (budget 6.65) | 5.96 pJ | tt, 1.8 V, 27 C | sign-off |
| Energy per write, largest write of the read testbench | | 6.63 pJ | tt, 1.8 V, 27 C | sign-off, read testbench |
| Standby leakage, clock stopped | at most 3 uA (budget 0.5) | 0.32 uA | ff, 1.98 V, 85 C | sign-off |
| Write margin, mean over sigma, 200 samples | at least 6 | 8.14 | fs, 85 C, 1.45 V | sign-off |
| Read noise margin, mean over sigma, 200 samples | at least 6 | 13.0 | sf, 85 C, 1.45 V | sign-off |
| Read noise margin, mean over sigma, stretch | at least 7 | 13.0 | sf, 85 C, 1.45 V | sign-off |
| Read noise margin, no mismatch | | 336 mV | tt, 1.45 V, -40 C | butterfly, `--corner tt --at vdd=1.45 --at temp=-40`, on the same schematic cell |
| Split at the latch inputs as `sae` crosses 0.2 VDD, march | at least 120 mV | 302 mV | sf, 1.45 V, low-voltage mode | sign-off |
| Split at the latch inputs, read testbench | at least 120 mV | 329 mV | sf, -40 C, 1.45 V, low-voltage mode | sign-off |
| Sense amplifier offset sigma, 50 samples | at most 20 mV | 14.2 mV | tt | sign-off |
| Unselected wordline peak | at most 10% of VDD | 1.50% | fs, 1.45 V | sign-off |
| Bit-line shortfall at the edge after a write | at most 10 mV | 2.51 mV | ss, run mode | sign-off |
| rbl_done at the edge after a write | at most 10% of VDD | 0.067% | ss, run mode | sign-off |
| Dummy wordline behind the far wordline | at least 0 | 25.9 ps | sf, -40 C, 1.62 V | sign-off |
| dout move through the writes and idle cycle after a read | at most 10% of VDD | 0.0031% | ff, 85 C, 1.62 V | sign-off |
| Outputs not at 0 after reset, latches started both ways | 0 | 0 | ss and ff | sign-off |
| Low-voltage stretch of the replica delay at 1.45 V | at least 1.1 | 1.15 | fs, 85 C | sign-off |
| Decoder alone: `wl_en` to the far wordline | at most 0.9 ns | 0.89 ns | ss | sign-off, `signoff/decoder.toml` |
| Replica alone: `rwl` to `rbl_done`, run mode | at most 0.6 ns | 0.56 ns | ss | sign-off, `signoff/replica.toml` |
| Replica alone: low-voltage stretch | at least 1.1 | 1.15 | fs | sign-off, `signoff/replica.toml` |
| Control drivers alone: `rbl_done` to `sae` into 16 columns | at most 0.3 ns | 0.26 ns | ss | sign-off, `signoff/control_driver.toml` |
| Bit cell area, pitch | | 8.69 um2 | | drawn cell, 2.54 by 3.42 um |
| Bit cell area, bounding box | | 10.3 um2 | | sign-off, `signoff/column.toml` |
| Column area, drawn | | 230 um2 | | sign-off, `signoff/column.toml` |
| Controller cell area | at most 700 um2 | 651 um2 | | `make controller`, the flow's final report |
| Model access against the transistor read, run mode at 1.62 V | within 15% | 2.0% (2.88 against 2.94 ns) | tt | sign-off, model bench |
| Model access against the transistor read, low-voltage mode at 1.45 V | within 15% | 1.2% (3.93 against 3.97 ns) | tt | sign-off, model bench |
| Controller bench failures, 3,000 cycles in each mode | 0 | 0 | tt block runs | sign-off, logic bench |
| Controller outputs unknown or off their level after reset | 0 | 0 | | sign-off, logic bench |
| Routing violations of the controller | 0 | 0 | | sign-off, flow |
| Worst setup slack of the routed controller | at least 0 | 0.166 ns | | sign-off, flow |
| Worst hold slack of the routed controller | at least 0 | 0.313 ns | | sign-off, flow |
| Derate under which the slacks were timed | at least 5% | 5% | both corners | sign-off, flow |

The read energy was first measured on the routed controller with the `dout` runs, one supply
per block, and then pulled back: one kept clock root instead of the flow's two-level tree, an
output buffer sized to its load, and, the largest step, a sense-node restore that no longer
joins `sn` and `snb` while `sae` holds the latch. The design review gives the split at each
step.

The crossings (`make crossings`, `doc/sweeps/crossings.csv`) ran the cell, sense amplifier,
replica and read testbenches at slow and cold with 1.45 and 1.98 V, fast and hot with 1.45 and
1.62 V, and the passive corners, on the design before the precharge devices were widened. Every
row held where it applies, apart from the 3 ns stretch. The energy per read reached 8.06 pJ at ss,
1.98 V and -40 C, where no row applies. The passive corners change nothing here, because no kit resistor or capacitor is in the netlists:
wires are plain capacitors, estimated or extracted. The column testbench covers the column's
crossings in its own rows, at both ends of the supply at every corner.

The offset sweep (`make offset-sweep`) shows what the one-strip cell buys. A threshold offset on
both pull-downs, which is what a well or implant shift does to this cell, leaves the read margin
at 12.8 sigma at 60 mV. The same offset on one pull-down, which a cell with its pull-downs on
opposite sides of the well would see, takes it to 11.1 sigma, shrinking one lobe by about
0.37 mV for each millivolt (sf, 85 C, 1.45 V, 200 samples).

![Read and write margin against pull-down offset](doc/plots/offset.png)

`signoff/pending` holds one item: the decoder, replica and control drivers are drawn and signed
off on their own, but the macro testbenches still simulate them as schematics, because extracted
they leave the bit lines unrestored at the end of a write at ss (Design failures). The stretch
rows are printed and gate nothing: the 3 ns access stretch is unmet (3.88 ns), the 7 sigma
read-margin stretch is met.

### Model against the transistors

The model's access time at the points of the access rows, as a record. The model figures come
from `make model-corners` (`doc/sweeps/model_corners.csv`), block runs at each corner and
temperature. This record and the supply sweep below ran on commit 765c05b, before the
controller was routed and the column's periphery redrawn, and have not been rerun since. The transistor figures are the sign-off read testbench's on the same points. The
two agree within 1.8% everywhere. The gated comparison is the model bench at tt (rows
`model_run`, `model_lv`).

| Corner | Temperature | Mode, supply | Model (ns) | Transistors (ns) | Difference |
|---|---|---|---|---|---|
| tt | -40 C | run, 1.62 V | 3.41 | 3.44 | -1.0% |
| tt | 85 C | run, 1.62 V | 3.12 | 3.14 | -0.7% |
| tt | -40 C | low-voltage, 1.45 V | 5.01 | 5.01 | +0.0% |
| tt | 85 C | low-voltage, 1.45 V | 4.09 | 4.08 | +0.1% |
| ss | -40 C | run, 1.62 V | 4.33 | 4.32 | +0.2% |
| ss | 85 C | run, 1.62 V | 3.95 | 3.95 | -0.2% |
| ss | -40 C | low-voltage, 1.45 V | 6.74 | 6.69 | +0.7% |
| ss | 85 C | low-voltage, 1.45 V | 5.32 | 5.32 | +0.0% |
| ff | -40 C | run, 1.62 V | 2.72 | 2.77 | -1.8% |
| ff | 85 C | run, 1.62 V | 2.54 | 2.56 | -0.9% |
| ff | -40 C | low-voltage, 1.45 V | 3.84 | 3.84 | -0.1% |
| ff | 85 C | low-voltage, 1.45 V | 3.25 | 3.25 | +0.0% |
| sf | -40 C | run, 1.62 V | 3.89 | 3.89 | +0.1% |
| sf | 85 C | run, 1.62 V | 3.26 | 3.28 | -0.8% |
| sf | -40 C | low-voltage, 1.45 V | 6.21 | 6.20 | +0.3% |
| sf | 85 C | low-voltage, 1.45 V | 4.38 | 4.39 | -0.3% |
| fs | -40 C | run, 1.62 V | 3.16 | 3.18 | -0.4% |
| fs | 85 C | run, 1.62 V | 3.08 | 3.10 | -0.5% |
| fs | -40 C | low-voltage, 1.45 V | 4.47 | 4.47 | +0.0% |
| fs | 85 C | low-voltage, 1.45 V | 4.03 | 4.01 | +0.6% |

![Model access time against supply](doc/plots/access_supply.png)

The plot is `make model-supply` (`doc/sweeps/model_supply.csv`) and `make plot-access`: the model
at tt, 27 C and at ss, -40 C, in both modes, from 1.45 to 1.98 V.

### Planted faults

Each is a patch that sign-off applies to a copy of the project, and each must fail its row.

| Fault | Slip | Caught by | In the sign-off run |
|---|---|---|---|
| `swapped_widths` | pull-down and pass-gate widths swapped in the bit cell | `read_margin` | fails |
| `pulldown_island` | one pull-down drawn on its own active island | `make strip-check`, column configuration | fails |
| `reversed_mode_switch` | gates of the low-voltage replica load switch swapped, in the schematic and the drawn replica | `replica_stretch`, replica configuration | 0.85 to 0.88 against at least 1.1 |
| `ungated_sense` | `read_q` registered from `ce` alone, so `sae` fires in writes | `logic_bench` | 5,048 failures (logic bench on a patched copy, `signoff sim`, see below) |

The mode switch fault moves the model too: at tt and 1.45 V in low-voltage mode its replica
stage falls from 0.71 to 0.60 ns and the model's access from 4.42 to 4.31 ns (model bench
without its transistor read, on a patched copy of commit 765c05b).

![Read butterfly of the bit cell](doc/plots/butterfly.png)

The butterfly above is the butterfly testbench at tt, 1.45 V and -40 C without mismatch, plotted by
`tools/plot_butterfly.gp` from the two curves the run left in its folder. Both lobes give 336 mV.

## Use

The project needs `signoff`, the sign-off command installed on this machine, with ngspice, Yosys,
Magic, Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME`, Tcl 8.6 with tcllib, a Python
with the `klayout` module in `$PYTHON_EXE`, and the SKY130 PDK under `$PDK_ROOT`. The plot
targets also need gnuplot (`apt-get install gnuplot-nox`), and stop with that message where it is
missing. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

```
make test     # build, tool tests, strip check, then every sign-off configuration
make sim      # the march at tt in run mode, with its figures
```

`make` draws the column and the other blocks, routes the controller and writes its SPICE
netlist, and writes the testbench stimulus, all into `build/`. The sweeps are not part of
`make test`, and their results are committed with the tools that wrote them.

| Target | Writes |
|---|---|
| `make sizing-sweep` | `doc/sweeps/sizing.csv`, `doc/sweeps/devices.csv` |
| `make offset-sweep`, `make plot-offset` | `doc/sweeps/offset.csv`, `doc/plots/offset.png` |
| `make crossings` | `doc/sweeps/crossings.csv` |
| `make plot-column` | `doc/plots/column.png` |
| `make model-supply`, `make plot-access` | `doc/sweeps/model_supply.csv`, `doc/plots/access_supply.png` |
| `make model-corners` | `doc/sweeps/model_corners.csv` |
| `make controller`, `make flow` | the routed controller in `build/flow/`, its netlist `build/ebers_ctrl.spice`, and its timing |

| Path | Contents |
|---|---|
| `spice/` | Hand-written subcircuits, one block a file |
| `layout/` | Layout scripts, Magic: column, decoder, replica, control drivers, shared drawing helpers |
| `rtl/ebers_ctrl.sv` | Controller |
| `model/ebers_model.sv`, `model/blocks/` | Real-number model of the macro, its read testbench and block decks |
| `logic/` | Controller bench and reset test, Icarus |
| `flow/` | Controller's OpenROAD flow, constraints, pins, power and timing |
| `benches/` | ngspice testbenches |
| `tools/snm.tcl` | Read noise margin from butterfly curves |
| `tools/strip_check.tcl` | One-strip check of the drawn cell |
| `tools/stimulus.tcl` | Pin stimulus and expected reads of the macro testbenches |
| `tools/ctrl_netlist.tcl`, `tools/block_ports.py` | Controller's SPICE netlist from the routed netlist, drawn blocks' port positions for its pins |
| `tools/model_bench.tcl`, `tools/model_blocks.tcl`, `tools/logic_bench.tcl` | Model and controller benches |
| `tools/*_sweep.tcl`, `tools/crossings.tcl` | Sweeps and crossings runs |
| `tests/` | Tests of the margin tool and the strip check; inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | Sign-off configurations, the locked limits and the pending list |
| `doc/` | Datasheet, design review, design failures, sweep results, plots |
