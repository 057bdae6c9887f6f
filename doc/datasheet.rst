COIFE photodiode receiver front end
===================================

COIFE is the receiver front end of a short-reach optical link in SKY130. It
converts the current of a 200 fF photodiode into a differential voltage,
equalizes a 250 MHz transmitter channel with a three-tap continuous-time FIR
filter, and drives the input pair of the following comparator. It is designed
to open an eye of at least 50 mV at 800 Mb/s from 40 uApp, and it has a second
range for 200 Mb/s. The circuit uses nfet_01v8, pfet_01v8, res_high_po and
cap_mim_m3_1 only, and runs from one supply of 1.62 to 1.98 V over -20 to
85 C. The serial register file ``coife_ctrl`` holds its range and codes.

Block diagram
-------------

::

              rng                      bank[2:0] to every cell, trim[4:0] to apc1
               |                                |
   inp (PD) --[tia]--x0s--[pa]--x0--[apc1]--[apc2]--x1--[apc3]--[apc4]--x2--[dummy input]
   inn (DC) --[tia]--[rc]--'     |                     |                    |
                               [tap0]                [tap1]               [tap2]
                               pre-cursor            main                 post-cursor
                                 '---------------------+--------------------'
                                                   sum (R_L)--[sf]--outp/outn--> comparator
   [bias] beta-multiplier core and a V/R reference that sets every load drop

The input stage is a pseudo-differential shunt-feedback TIA. Its feedback
resistor is switched by rng between 66 dBohm (800 Mb/s) and 78 dBohm
(200 Mb/s). The dummy half carries a copy of the photodiode capacitance and
the DC-restore current, and its common-mode loop holds the dummy output at
VDD - V_D, where V_D = 0.185 VDD is the drop of every resistor load. The dummy
output reaches the post-amplifier pa through a low-pass of about 90 kHz, and
the signal half takes its bias lines through the same filters, so that neither
the dummy half nor the bias chain adds noise in band. pa has 6.6 dB of gain at
tt, which divides the noise of every later stage.

The delay line is four first-order all-pass cells, two for each tap spacing of
0.94 ns. Each cell subtracts an inverted fast path from a gain-2 slow path
whose cascode source carries a 3-bit switched pfet accumulation bank, so the
bank code sets the delay. apc1 carries the 5-bit offset trim under its
slow-path cascode. Three degenerated tap transconductors with 6-bit plus sign
current DACs take x0, x1 and x2, sum into a resistive load, and source
followers drive the comparator. tap1 is the main tap, so the signal passes
apc1 and apc2 and the trim reaches the output through the main path. In the
200 Mb/s range only tap1 runs, and the delay line stays biased.

Ports
-----

The analog block is the subcircuit ``coife`` (``cells/coife.spice``).

.. list-table::
   :header-rows: 1
   :widths: 28 12 60

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - inp
     - input
     - photodiode anode, the photocurrent flows in
   * - inn
     - input
     - dummy input, DC-restore current equal to the mean photocurrent
   * - outp, outn
     - output
     - differential output to a PMOS-input comparator
   * - rng
     - input
     - 1 selects 800 Mb/s (66 dBohm), 0 selects 200 Mb/s (78 dBohm)
   * - tap0_6..0, tap1_6..0, tap2_6..0
     - input
     - tap codes, bit 6 sign (1 is negative), bits 5 to 0 magnitude
   * - bank_2..0
     - input
     - delay bank code, common to the four cells
   * - trim_4..0
     - input
     - offset trim code, mid code 16

The code inputs are static CMOS levels from ``coife_ctrl``. A positive tap
code gives a positive output for light on inp.

Registers
---------

``coife_ctrl`` is a 4-wire serial register file (mode 0, 16-bit frames, sclk
up to 50 MHz, asynchronous active-low reset). Its frame, timing, range
selection and verification are given in its own reference section
(``doc/coife_ctrl.rst``). The registers are:

.. list-table::
   :header-rows: 1
   :widths: 10 14 14 62

   * - Address
     - Name
     - Reset
     - Function
   * - 0x00
     - ctrl
     - 0x03
     - bit 0 rng (1 for 800 Mb/s), bit 1 enable
   * - 0x01
     - tap0
     - 0
     - pre-cursor tap code, 800 Mb/s range
   * - 0x02
     - tap1
     - +32
     - main tap code, 800 Mb/s range
   * - 0x03
     - tap2
     - 0
     - post-cursor tap code, 800 Mb/s range
   * - 0x04
     - tap1_200
     - +32
     - main tap code, 200 Mb/s range
   * - 0x05
     - bank
     - 4
     - delay bank code, both ranges
   * - 0x06
     - trim800
     - 16
     - offset trim code, 800 Mb/s range
   * - 0x07
     - trim200
     - 16
     - offset trim code, 200 Mb/s range

In the 200 Mb/s range the block forces tap0 and tap2 to zero and passes
tap1_200 and trim200 to the analog block.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - Supply voltage
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Input, 800 Mb/s range (PRBS7, NRZ)
     -
     - 40
     -
     - uApp
   * - Input, 200 Mb/s range (PRBS7, NRZ)
     -
     - 10
     -
     - uApp
   * - Photodiode capacitance
     -
     - 200
     -
     - fF
   * - Transmitter channel, one pole
     -
     - 250
     -
     - MHz
   * - Dummy input current, 800 and 200 Mb/s
     -
     - 20, 5
     -
     - uA

The testbenches hold the photodiode cathode at VDD + 0.7 V and feed the
photocurrent with 100 ps edges. Each output is loaded by one side of a
PMOS-input comparator pair (pfet_01v8, 4/0.15 um, 40 uA tail) and 10 fF of
wire, and every code input is driven from vdd or 0 through 1 kOhm.

The characteristics are given at five corners. Passives follow the process:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Passives
   * - tt
     - tt
     - 1.8
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.62
     - -20
     - high
   * - ss_hot
     - ss
     - 1.62
     - 85
     - high
   * - ff_cold
     - ff
     - 1.98
     - -20
     - low
   * - ff_hot
     - ff
     - 1.98
     - 85
     - low

Electrical characteristics
--------------------------

The figures below were made by ``signoff run signoff/coife.toml`` on
2026-12-20, except the line alone, from ``signoff run signoff/delay_line.toml``,
and the levels margin, from ``signoff run signoff/levels.toml``, on the same
day. Minimum and maximum are taken over the five corners, with the corner in
parentheses. Where a row covers ten mismatch samples, typical is the worst
sample at tt and maximum the worst over the corners. The eye rows, the model
rows and the tap DNL will be measured by the eye and taps testbenches of the
calibration command, which has not yet run in a sign-off run, so they read
"not yet measured".

The source column says what was simulated. "Schematic, extracted line" means
every block on transistors from its schematic, except the delay line, which is
simulated from its extracted layout (Magic, capacitance only, fingers merged).

.. list-table::
   :header-rows: 1
   :widths: 30 11 11 11 12 7 18

   * - Characteristic
     - Minimum
     - Typical (tt)
     - Maximum
     - Limit
     - Unit
     - Source
   * - Eye at 800 Mb/s, 40 uApp PRBS7, at tt
     - not yet measured
     - not yet measured
     - not yet measured
     - at least 50
     - mV
     - schematic, extracted line
   * - Eye at 800 Mb/s, 40 uApp PRBS7, every corner
     - not yet measured
     - not yet measured
     - not yet measured
     - at least 50
     - mV
     - schematic, extracted line
   * - Eye at 200 Mb/s, 10 uApp PRBS7, tap1 only (own row)
     - not yet measured
     - not yet measured
     - not yet measured
     - at least 50
     - mV
     - schematic, extracted line
   * - Model eye against the transistor eye
     - not yet measured
     - not yet measured
     - not yet measured
     - at most 15
     - %
     - model
   * - Ideal FIR from the chosen codes against the transistor pulse response
     - not yet measured
     - not yet measured
     - not yet measured
     - reported
     - %
     - model
   * - Transimpedance, 800 Mb/s range, 10 MHz
     - 64.67 (ff_hot)
     - 66.01
     - 67.25 (ss_cold)
     - 64 to 68
     - dBohm
     - schematic, extracted line
   * - Transimpedance, 200 Mb/s range, 10 MHz
     - 76.73 (ff_hot)
     - 77.94
     - 78.99 (ss_hot)
     - reported
     - dBohm
     - schematic, extracted line
   * - Bandwidth, 200 Mb/s range
     - 189.1 (ss_hot)
     - 236.0
     - 327.2 (ff_cold)
     - at least 120
     - MHz
     - schematic, extracted line
   * - Input-referred noise, 1 to 600 MHz, 800 Mb/s range, at ss_hot
     -
     -
     - 166.2 (ss_hot)
     - at most 200
     - nA
     - schematic, extracted line
   * - Input-referred noise, stretch
     -
     -
     - 166.2 (ss_hot)
     - at most 120
     - nA
     - schematic, extracted line
   * - Tap spacings in the receiver at the chosen bank code
     - 0.904 (ff_cold)
     - 0.917, 0.919
     - 0.962 (ss_cold)
     - 0.893 to 0.987
     - ns
     - schematic, extracted line
   * - Tap spacings of the line alone at the chosen bank code
     - 0.914 (tt)
     - 0.914, 0.916
     - 0.976 (ff_cold)
     - 0.893 to 0.987
     - ns
     - extracted
   * - Output offset after trim, ten samples, both ranges
     -
     - 1.79
     - 1.85 (ss_cold)
     - at most 3
     - mV
     - schematic, extracted line
   * - Output offset before trim, ten samples, both ranges
     - -24.9 (ss_cold)
     - -23.1 to 24.2
     - 29.0 (ss_cold)
     - reported
     - mV
     - schematic, extracted line
   * - Output offset sigma before trim, 800 and 200 Mb/s, stretch
     - 8.3 (ff_hot, 200)
     - 14.9, 11.9
     - 17.6 (ss_cold, 800)
     - at most 5
     - mV
     - schematic, extracted line
   * - Phase margin of each TIA half, both ranges
     - 81.7 (ff_cold)
     - 87.5
     - 91.7 (ff_hot)
     - at least 45
     - deg
     - schematic, extracted line
   * - Phase margin of the cm, sum-node and reference loops, both ranges
     - 69.2 (ff_cold)
     - 73.4
     - 76.7 (ss_hot)
     - at least 60
     - deg
     - schematic, extracted line
   * - Bias current after a 1 us supply ramp, over its operating point
     - 1.000
     - 1.000
     - 1.000
     - 0.95 to 1.05
     -
     - schematic, extracted line
   * - Smallest Vds - Vdsat at the mean, peak, trough and dark input (own row)
     - 55.6 (ss_hot)
     - 101.4
     - 142.2 (ff_cold)
     - at least 50
     - mV
     - schematic
   * - Tap transconductance DNL, largest of the three tables (own row)
     - not yet measured
     - not yet measured
     - not yet measured
     - at most 0.5
     - LSB
     - schematic
   * - Supply power, both ranges, at tt
     -
     - 23.1
     -
     - at most 36
     - mW
     - schematic, extracted line
   * - Logic testbench, failed checks
     -
     - 0
     -
     - 0
     -
     - RTL in Icarus
   * - Logic outputs unknown after reset
     -
     - 0
     -
     - 0
     -
     - RTL in Icarus
   * - Setup slack of the routed logic, slow and fast corners
     -
     - 2.18
     -
     - at least 0
     - ns
     - routed layout
   * - Hold slack of the routed logic, slow and fast corners
     -
     - 0.32
     -
     - at least 0
     - ns
     - routed layout
   * - Routing and DRC violations of the routed logic
     -
     - 0
     -
     - 0
     -
     - routed layout

The noise row is specified at the slow corner and 85 C only, and the power row
at tt only. ngspice has no periodic noise analysis, so the noise figure is the
integral of the small-signal ``.noise`` density from the photodiode to
outp - outn at the 800 Mb/s codes. The offset rows use ten fixed mismatch
seeds at each corner and range, with both inputs dark. The logic rows do not
depend on the analog corners, and the slacks are the worst of the kit's slow
(ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5%
derate.

In the same sign-off run the eye testbenches, which still used fixed codes
chosen at tt (``benches/codes.spice``), opened 124.4 mV (ff_hot) to 378.1 mV
at 800 Mb/s and 134.8 mV (ff_hot) to 398.1 mV at 200 Mb/s. The calibration
command replaces them, so these figures are not entered in the table.

Calibration and trim
--------------------

The codes are found for each corner and range. The Python model
(``model/``) chooses the bank and tap codes from block simulations at the same
corner, and the trim is searched on the transistors. The procedure is:

1. The bank code is read from the delay table, eight AC runs of the line in
   the receiver at 20 MHz, one for each code. The chosen entry is the one whose
   worse spacing (x0 to x1 or x1 to x2) lies nearest 0.94 ns.
2. The model composes the measured small-signal responses of the front end
   (channel, TIA and pa to x0), of the line (x0 to x1 and x0 to x2), of each
   tap at full scale and of the output stage (sum node and follower into the
   comparator input).
3. The tap weights come from closed-form least squares on the pulse responses
   sampled at the bit period, with the main tap at full scale. Each weight is
   mapped to a code through its tap's transconductance table, measured at
   every code of both signs at 10 MHz, which includes the degeneration
   nonlinearity.
4. The offset trim is found on the transistors with both inputs dark (0 A)
   and the tap codes set. A binary search from the MSB on the sign of the
   output offset ends on a code C, and the best of C - 1, C and C + 1 is kept.
   The search runs in each range, because the trim reaches the output only
   through tap1 and tap2.

In the 200 Mb/s range only tap1 runs, at full scale, so step 3 is skipped. The
codes are written to the registers of ``coife_ctrl`` (tap0, tap1, tap2,
tap1_200, bank, trim800, trim200).

The trim LSB at the output is 3.0 to 4.3 mV over the corners and ranges, and
the chosen trim codes lie between 8 and 24 of the range 0 to 31.

Typical characteristics
-----------------------

The plots are generated files. ``make datasheet`` draws them with
``doc/plots.py`` from the run folders of a sign-off run
(``build/signoff/coife/spec``), or from another folder given as
``RUN=DIR/spec`` after ``signoff sim ... --out DIR``, and stops with the name
of the first run or file that is missing. ``PLOTS`` selects some of them.

The plots below were drawn from ``signoff sim`` runs of this revision on
2026-12-20, whose spec folders were gathered into one folder:

* ``signoff sim signoff/coife.toml BENCH -j 2`` for tia_ac, delay_ac and taps
  at every corner,
* ``signoff sim signoff/coife.toml noise --corner ss_hot -j 2``,
* ``signoff sim signoff/coife.toml offset --samples 10 -j 2`` at every corner.

These runs are later than the sign-off run of the table, and some figures
differ slightly. The largest difference is the worst offset after trim, which
is 2.06 mV in these runs (ss_cold, 200 Mb/s, sample 7) against 1.85 mV.

.. figure:: transimpedance.png

   Transimpedance from the photodiode input to the TIA outputs in both ranges
   at every corner (``tia_ac``).

.. figure:: noise.png

   Input-referred noise density from the photodiode to outp - outn, 800 Mb/s
   range, at ss_hot (``noise``, first ``.noise`` run).

.. figure:: delay.png

   Delay of each tap spacing at 20 MHz against the bank code, with the line in
   the receiver, at every corner (``delay_ac``).

.. figure:: taps.png

   Transconductance of each tap against its signed code at 10 MHz, tt
   (``taps``).

.. figure:: offset.png

   Output offset of the ten mismatch samples before trim and after the trim
   search, dark input, at every corner and in both ranges (``offset``).

The eye plot (``doc/eye.png``) shows outp - outn and x0 folded over two bit
periods at tt and at the corner with the smallest eye. It is drawn from the
eye command's runs, which have not yet been made at every corner, so it is not
in this revision.

Drawn delay line
----------------

The delay line is the drawn block: the four cells with their banks, the trim
mirror and its unused copy in apc3, and the dummy input on x2. It is written
by a Magic Tcl script (``layout/delay_line.tcl``) from the kit's device
generators. Input pairs and load resistors are common-centroid, the banks are
placed symmetrically about each cell's axis, and the differential wiring is
mirrored, with a quiet net or an empty track between the two halves.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - Area
     - 198,940 um2
   * - Extracted wiring capacitance
     - 7,729 fF
   * - DRC (KLayout and Magic)
     - 0 errors
   * - LVS against ``cells/delay_line.spice``
     - match

These figures come from ``signoff run signoff/delay_line.toml`` on
2026-12-20. The plan view below is generated by ``make layout-png``
(``layout/delay_line_png.py``).

.. figure:: delay_line.png

   Plan view of the drawn delay line.

Unmet rows and open items
-------------------------

Two stretch rows are missed, and they gate nothing:

* The input-referred noise is 166.2 nA at ss_hot against the stretch limit of
  120 nA. The TIA's signal half and the first two delay cells make the largest
  shares (about 100 and 90 nA), as the design notes show under "Noise above
  its limit".
* The output offset sigma before trim is 8.3 to 17.6 mV against the stretch
  limit of 5 mV. The spread grows through the line and the taps, and the trim
  removes it, so every sample meets the 3 mV limit after trim.

The trim reaches 3.3 to 6.5 standard deviations of the untrimmed offset. In
the 800 Mb/s range at tt, ss_cold, ss_hot and ff_cold it reaches fewer than
four (3.3 to 3.9), which is under the design target but is not a limit row.
Closing it needs about four times the device area of the cells and taps, and
it is not done in this revision.

The eye rows at 800 and 200 Mb/s, the model rows and the tap DNL are not yet
measured with the calibration command. The model, its eye row, the planted
circuit fault that moves a model figure and this datasheet stand in
``signoff/pending``, so the 2026-12-20 sign-off run of ``signoff/coife.toml``
ended SIGNOFF OPEN.
