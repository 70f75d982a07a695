EBERS datasheet
===============

EBERS is a 256-bit single-port SRAM hard macro, 16 words of 16 bits, for SKY130 microcontrollers.
It reads or writes one word in each clock cycle. Read data is valid a fixed access time after the
rising clock edge, at most 5 ns at the worst corner in run mode. A static pin selects run mode
(1.62 to 1.98 V) or low-voltage mode (1.45 to 1.65 V), and both modes hold from -40 to 85 C.

The bit cell keeps both pull-downs and both pass gates on one NMOS active strip on one side of the
n-well. A well or implant mask shift then moves both pull-downs together and cannot become a
left-right threshold offset between them (Mann et al., "Non-random device mismatch
considerations in nanoscale SRAM", Sections II and III).

Every figure below names the run that made it and what it simulated:

- *CI* is the whole ``bash .ci/run`` on commit 0e9b238 in a fresh clone with an empty HOME:
  ``signoff run`` of every configuration in ``signoff/``.
- *Extracted column* means the drawn column as its extracted netlist (capacitance only), with the
  routed controller and the testbench drivers as extracted kit cells, the decoder, replica and
  control drivers as their schematics (drawn and signed off on their own, but not yet extracted
  in the macro), and the joins between blocks as estimated wires. Sign-off reports these rows
  "on the schematic" because part of the netlist is schematic. The bit-cell margins and the
  sense amplifier's offset come from schematics.
- *Model* is the real-number model (``model/ebers_model.sv``) on stage values from block runs at
  the same corner, supply and mode.

Block diagram
-------------

::

   clk rst_n ce we addr[3:0] din[15:0]                           lv_mode
     |                                                               |
   +-v-------------------+ addr_q, wl_en  +----------------------+   |
   | controller          |--------------->| decoder              |==> wl[15:0]
   | flops, toggles,     |<----- rwl -----| 2+2 predecode, rows, |--> rwl (dummy row)
   | read_q, pre_n, ...  |<-- rbl_done -- replica column, detector <--+
   +---------------------+
          | pre_n read_q sa_iso we_en din_q[15:0]
          v
   control driver: sae = rbl_done AND read_q
          |
   16 columns: 16 cells, precharge, write driver, sense amplifier, output latch
          |
      dout[15:0]

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 10 75

   * - Pin
     - Direction
     - Function
   * - ``clk``
     - in
     - The rising edge starts an access
   * - ``rst_n``
     - in
     - Asynchronous reset, active low: controller idle, precharge on, ``dout`` forced to 0
   * - ``ce``
     - in
     - Access enable, sampled at the rising edge
   * - ``we``
     - in
     - 1 writes, 0 reads, sampled at the rising edge
   * - ``addr[3:0]``
     - in
     - Word address, sampled at the rising edge
   * - ``din[15:0]``
     - in
     - Write data, sampled at the rising edge
   * - ``lv_mode``
     - in
     - Static: 0 run mode, 1 low-voltage mode. Change it only with the clock stopped.
   * - ``dout[15:0]``
     - out
     - Read data, held through writes and idle cycles until the next read
   * - ``vdd``, ``vss``
     - supply
     - One supply for array, periphery and controller

Timing
------

::

             |<-------------- period --------------->|
             |<---- high ---->|<------- low -------->|
   clk   ____/~~~~~~~~~~~~~~~~\______________________/~~~~~
                 setup |<>|<-->| hold
   ce, we, addr,  XXXXX|  valid  |XXXXXXXXXXXXXXXXXXXXXXXXXX
   din               (around the edge that starts the access)
   dout  ===== previous read ======X===== this read ==========
             |<-- access time -->|

Inputs are sampled at the rising edge and must be held for the hold time after it, because the
controller's flops see the clock through its clock root and, for the data flops, a clock gate.
In the flow's hold check at ``ss_n40C_1v44`` the data flops' clock arrives 1.16 ns after the pin. ``dout`` changes once in a read cycle, at the access time, and holds otherwise.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Pin timing
     - Run mode
     - Low-voltage mode
     - Run
   * - Clock period, at least
     - 10 ns
     - 25 ns
     - march at every corner
   * - Clock high time, at least
     - 5 ns
     - 12 ns
     - read at every corner
   * - Clock low time, at least
     - 4.5 ns
     - 10 ns
     - march at every corner
   * - Setup of ``ce``, ``we``, ``addr``, ``din``
     - 0.5 ns
     - 1 ns
     - march, address
   * - Hold of ``ce``, ``we``, ``addr``, ``din``
     - 1 ns
     - 1.5 ns
     - march, address
   * - Access time, clock to ``dout``, at most
     - 4.32 ns
     - 6.69 ns
     - CI, ss, -40 C

The march and address testbenches drive each input valid only from the setup time before its edge
to the hold time after it, and the inverse level outside that window, at the minimum period and
low time. The controller's flow times these setup and hold figures as input delays at the slow
and fast corners (``flow/``).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Max
     - Unit
   * - Supply, run mode (``lv_mode`` = 0)
     - 1.62
     - 1.98
     - V
   * - Supply, low-voltage mode (``lv_mode`` = 1)
     - 1.45
     - 1.65
     - V
   * - Junction temperature
     - -40
     - 85
     - C
   * - Load on each ``dout``
     -
     - one ``sky130_fd_sc_hd__dfxtp_1`` input and 10 fF
     -

Electrical characteristics
--------------------------

Min and max are over the points that sign-off simulates: the five corners tt, ss, ff, sf and fs
with their temperatures and the supplies each row names. Typical is tt at 27 C and 1.8 V in run
mode, 1.45 V in low-voltage mode.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 8 28

   * - Run mode
     - Min
     - Typ
     - Max
     - Unit
     - Run
   * - Access time
     - 1.72
     - 2.36
     - 3.88
     - ns
     - CI, extracted column. Min ff, 85 C, 1.98 V. Max ss, -40 C, 1.62 V.
   * - Access time, model
     -
     - 2.88
     -
     - ns
     - Model bench in CI, tt, 27 C, 1.62 V (transistors 2.94 ns).
   * - Energy per read, worst legal sequence
     - 4.62
     - 5.96
     - 7.56
     - pJ
     - CI, extracted column. Min sf, -40 C, 1.62 V. Max ff, 85 C, 1.98 V.
   * - Energy per write
     - 4.96
     - 6.63
     - 8.62
     - pJ
     - CI, extracted column, the largest write of the read testbench. Min sf, -40 C, 1.62 V.
       Max ff, 85 C, 1.98 V.
   * - Standby leakage, clock stopped
     -
     -
     - 0.32
     - uA
     - CI, ff, 85 C, 1.98 V, extracted column. No typical run was made on this design.
   * - Read noise margin, mean over sigma
     - 13.0
     -
     -
     - sigma
     - CI, 200 samples at 1.45 V. Min sf, 85 C, 1.45 V.
   * - Write margin, mean over sigma
     - 8.14
     -
     -
     - sigma
     - CI, 200 samples at 1.45 V. Min fs, 85 C, 1.45 V.
   * - Sense amplifier offset, sigma
     -
     -
     - 14.2
     - mV
     - CI, 50 samples at each corner, schematic. Max tt.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 8 28

   * - Low-voltage mode
     - Min
     - Typ
     - Max
     - Unit
     - Run
   * - Access time
     - 2.96
     - 3.97
     - 5.96
     - ns
     - CI at 1.45 V. Min ff, 85 C. Max ss, -40 C. Typ: model bench's transistor read, tt, 27 C.
   * - Access time, model
     -
     - 3.93
     -
     - ns
     - Model bench in CI at 1.45 V, tt, 27 C.
   * - Energy per read, worst legal sequence
     - 3.67
     -
     - 4.00
     - pJ
     - CI at 1.45 V. Min sf, -40 C. Max fs, 85 C.
   * - Energy per write
     - 3.91
     -
     - 4.41
     - pJ
     - CI at 1.45 V, the largest write of the read testbench. Min sf, -40 C. Max fs, 85 C.

The margins are taken at 1.45 V, the lowest supply of either mode. Energy is
taken from the macro's supply over the whole cycle of the far word read right after word 0 with
the inverse data, so every address flop, both predecode pairs and all 16 outputs switch. The
controller is included and the testbench drivers and loads are not.

Area
----

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Part
     - Area
     - Run
   * - Bit cell, pitch 2.54 by 3.42 um
     - 8.69 um2
     - drawn cell
   * - Bit cell, bounding box with the n-well overhang
     - 10.3 um2
     - CI, ``signoff/column.toml``
   * - Column (16 cells, precharge, write driver, sense amplifier), drawn
     - 230 um2
     - CI, ``signoff/column.toml``
   * - Decoder with its dummy row, drawn, bounding box
     - 7,424 um2
     - CI, ``signoff/decoder.toml``
   * - Replica, drawn
     - 374 um2
     - CI, ``signoff/replica.toml``
   * - Control drivers, drawn
     - 218 um2
     - CI, ``signoff/control_driver.toml``
   * - Controller, placed and routed, 40.64 by 38.08 um die
     - 651 um2 of cells
     - ``make controller``, the flow's final report

No macro outline is given yet. Laid out on paper in the plan's floorplan the blocks take about
98 by 134 um (design review, "Joins on paper"), well over the 8,000 um2 the plan budgets for the
drawn macro. The decoder's bounding box covers the array's top, where its dummy row runs, and
most of its 52 um wide predecode.

Bit cell
--------

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Device
     - W/L (um)
   * - Pull-down
     - 0.84/0.15
   * - Pass gate
     - 0.46/0.15
   * - Pull-up
     - 0.42/0.18

The cell's NMOS strip reads ``bl | pass | q | pull-down | vss | pull-down | qb | pass | blb``,
with the pull-ups in the n-well above it and the cross-coupling in li1. ``make strip-check``
checks the drawn cell for it. The sizes are the smallest that the sizing sweep found with 8 sigma
of read and write margin at 1.45 V at their worst corner and temperature.

.. image:: plots/column.png
   :alt: Drawn column, bit cells at the top, sense amplifier at the bottom

.. image:: plots/butterfly.png
   :alt: Read butterfly of the bit cell at tt, 1.45 V and -40 C

The butterfly is the butterfly testbench at tt, 1.45 V and -40 C without mismatch. Both lobes give
336 mV.

What the one-strip cell buys
----------------------------

The offset sweep (``make offset-sweep``, sf, 85 C, 1.45 V, 200 samples) adds a threshold offset to
the pull-downs. The same offset on both, which is what a mask shift does to this cell, leaves the
read margin at 12.8 sigma at 60 mV. The same offset on one pull-down, which a cell with its
pull-downs on opposite sides of the well would see, takes it to 11.1 sigma and shrinks one lobe
by about 0.37 mV for each millivolt.

.. image:: plots/offset.png
   :alt: Read and write margin against pull-down offset

Access time against supply
--------------------------

The model gives access time over the whole supply range in each mode at typical and at the slow
corner (``make model-supply``, ``doc/sweeps/model_supply.csv``, plotted by ``make plot-access``).
The sweep and ``make model-corners`` ran on commit 765c05b, before the controller was routed and
the column's periphery redrawn, and have not been rerun, so the model rows below that name them
describe that design. At tt the model agrees with the transistor read to 2.0% in run mode
at 1.62 V and 1.2% in low-voltage mode at 1.45 V (model bench, CI).

.. image:: plots/access_supply.png
   :alt: Model access time against supply in each mode

Limits
------

- The 3 ns stretch on the access time is not met: 3.88 ns at ss, -40 C, 1.62 V.
- The decoder, replica and control drivers are drawn and pass DRC, LVS and their own rows, but
  the macro's figures still simulate them as schematics. Extracted, they leave the bit lines and
  the replica line unrestored at ss at the end of a write within the 4.5 ns minimum low time.
  No macro layout, LVS or abstract exists yet.
- Extraction gives capacitance only. The netlists hold no kit resistor or capacitor, so the
  sign-off's resistance and capacitance corners change nothing.
- The one-strip property is held by the drawn layout (``make strip-check``), not by simulation.
- ``lv_mode`` must not change while the clock runs. At 1.45 V the low-voltage load stretches the
  replica delay by 1.17 to 1.24 times (CI), less than the gates slow down, so most of the
  low-voltage margin comes from the longer period.
- The noise of the sense amplifier is not simulated; ngspice's devices are silent in transient.
