coife_ctrl control logic
========================

``coife_ctrl`` is the serial register file that holds COIFE's range and codes.
It is written in SystemVerilog (``rtl/coife_ctrl.sv``) for the sky130_fd_sc_hd
cells, and its outputs are static levels that drive the code inputs of the
analog block. A 4-wire serial port in mode 0 writes and reads the registers at
up to 50 MHz, and an asynchronous active-low reset loads a working 800 Mb/s
setting.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Function
   * - rst_n
     - input
     - asynchronous reset, active low
   * - sclk
     - input
     - serial clock, idles low, 50 MHz at most
   * - csb
     - input
     - frame select, active low
   * - sdi
     - input
     - serial data in, sampled on the rising edge of sclk
   * - sdo
     - output
     - serial data out, changes on the falling edge of sclk
   * - rng
     - output
     - range, 1 for 800 Mb/s and 0 for 200 Mb/s
   * - enable
     - output
     - enable bit of ctrl, for the chip's use (COIFE has no enable input)
   * - tap0[6:0], tap1[6:0], tap2[6:0]
     - output
     - tap codes, bit 6 sign (1 is negative), bits 5:0 magnitude
   * - bank[2:0]
     - output
     - delay bank code, common to the four cells
   * - trim[4:0]
     - output
     - offset trim code, mid code 16

Serial frame
------------

A frame is 16 bits, sent MSB first while csb is low:

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Bits
     - Field
     - Meaning
   * - 15
     - read
     - 1 reads the register, 0 writes it
   * - 14:8
     - address
     - register address, 0x00 to 0x7F
   * - 7:0
     - data
     - value written, ignored in a read

The master changes sdi while sclk is low and the block samples it on each
rising edge. A write takes effect on the sixteenth rising edge, and the codes
change at that edge only. In a read, the block drives the stored register on
sdo from the falling edge after the eighth rising edge, MSB first, and the
master samples it on rising edges 9 to 16. At all other times sdo is driven
low, so it is not tri-stated and cannot share a line with another device.

csb high clears the frame. A frame that ends before its sixteenth rising edge
changes nothing, and rising edges after the sixteenth are ignored. rst_n may be
asserted at any time and loads every register with its reset value at once. It must be released
while csb is high.

Timing
------

The flow constrains the port as below (``rtl/flow/constraint.sdc``). Every
delay is derated by 5% (0.95 early, 1.05 late).

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Parameter
     - Value
   * - sclk period
     - 20 ns or more
   * - sdi, csb and rst_n valid after the falling edge of sclk
     - 5 ns at most
   * - sdo setup that the master needs before the rising edge of sclk
     - 5 ns
   * - codes valid after the writing edge of sclk
     - one period
   * - input drive
     - sky130_fd_sc_hd__buf_2
   * - load on each output
     - 20 fF

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 10 14 8 14 54

   * - Address
     - Name
     - Bits
     - Reset
     - Function
   * - 0x00
     - ctrl
     - 1:0
     - 0x03
     - bit 0 rng (1 for 800 Mb/s), bit 1 enable
   * - 0x01
     - tap0
     - 6:0
     - 0x00 (0)
     - pre-cursor tap code, 800 Mb/s range
   * - 0x02
     - tap1
     - 6:0
     - 0x20 (+32)
     - main tap code, 800 Mb/s range
   * - 0x03
     - tap2
     - 6:0
     - 0x00 (0)
     - post-cursor tap code, 800 Mb/s range
   * - 0x04
     - tap1_200
     - 6:0
     - 0x20 (+32)
     - main tap code, 200 Mb/s range
   * - 0x05
     - bank
     - 2:0
     - 0x04
     - delay bank code, both ranges
   * - 0x06
     - trim800
     - 4:0
     - 0x10 (16)
     - offset trim code, 800 Mb/s range
   * - 0x07
     - trim200
     - 4:0
     - 0x10 (16)
     - offset trim code, 200 Mb/s range

Bits above a register's field read as zero, and writes to them are ignored.
Addresses 0x08 to 0x7F hold no register: a write there changes nothing and a
read returns zero.

ctrl resets to 0x03, the 800 Mb/s range with enable set. 800 Mb/s is COIFE's
main rate, and with the other reset values (main tap at +32, bank 4, trims at
the mid code) the receiver comes out of reset in that range with mid-scale
codes, before any serial access.

Range selection
---------------

rng chooses which registers reach the analog block. Read-back always returns
the stored registers, whatever the range.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Output
     - rng = 1 (800 Mb/s)
     - rng = 0 (200 Mb/s)
   * - tap0
     - tap0
     - 0
   * - tap1
     - tap1
     - tap1_200
   * - tap2
     - tap2
     - 0
   * - trim
     - trim800
     - trim200
   * - bank
     - bank
     - bank

Verification
------------

The testbench ``rtl/ctrl_bench.sv`` runs in Icarus Verilog 13 through
``rtl/ctrl_bench.py``, which is the ``ctrl_bench`` bench of
``signoff/coife.toml``. It drives the port as a mode-0 master at 50 MHz and
compares every output after each rising edge, sdo on each data bit, and every
read-back with a reference model of the register file written in the
testbench. The sequence contains a reset test, writes of four patterns to every
register, writes and reads at unused addresses (including 0x40, which aliases
0x00 in its low bits), both ranges, frames cut by csb after 0 to 15 bits,
frames of 17 to 64 bits, resets asserted in the middle of a frame with sclk low
and high, and 4,000 random frames from a fixed seed. The reset test and every
later reset count the output bits that are x or z.

The run on 2026-12-20 made 216,907 checks with 0 failures and 0 unknown
outputs. The planted fault ``tests/faults/logic_tap0_200.patch`` passes tap0 in
the 200 Mb/s range. Applied to a copy, it gave 25,001 failures and the
logic_bench row missed.

Physical results
----------------

``rtl/ctrl_flow.py`` takes the block through the stock OpenROAD flow for
sky130hd with the configuration in ``rtl/flow`` (OR_SEED 7, 30% core
utilisation) and writes everything to ``build/ctrl_flow``. The flow repairs at
the slow and fast libraries with a hold margin of 0.1 ns. The script then
times the routed block with the flow's extracted parasitics, one library per
session, checks the final layout with the detailed router's DRC and the
antenna check, and looks for unrouted nets. The figures below came from
``signoff sim signoff/coife.toml ctrl_flow`` on 2026-12-20, with
NUM_CORES = 4, in 1.6 minutes.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - slow (ss, -40 C, 1.60 V)
     - fast (ff, -40 C, 1.95 V)
   * - Worst setup and recovery slack (ns)
     - 2.183
     - 4.085
   * - Worst hold and removal slack (ns)
     - 1.003
     - 0.316
   * - Slew, capacitance and fanout violations
     - 0
     - 0
   * - Constraint warnings (check_setup)
     - 0
     - 0

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Layout figure
     - Value
   * - Logic cells (without fill and tap cells)
     - 284
   * - Cell area with tap cells
     - 4,038 um2
   * - Die
     - 105.2 um x 105.2 um
   * - Routing DRC violations
     - 0
   * - Antenna violations
     - 0
   * - Unrouted nets
     - 0

The bench prints setup_slack_ns = 2.1828, hold_slack_ns = 0.3156 and
violations = 0, the worst of both corners.

The worst setup figure is the recovery check of csb at the frame registers. The
flow delays csb and rst_n by about 2.5 ns with hold cells, because the removal
check at the sdo register, which is clocked on the falling edge, sees them
launched at that same edge.

Both corners use one set of parasitics, from the flow's OpenRCX rules. The
kit's fast library is characterised at 1.95 V, the nearest to COIFE's 1.98 V
maximum. At 1.60 V the ss library at -40 C is the slower one for this block.
A separate timing run of the same layout with the ss library at 100 C gave
2.351 ns of setup slack, against 2.183 ns at -40 C. Gate-level simulation of the routed netlist, an equivalence check, and
KLayout or Magic DRC and LVS of the GDS were not run.
