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
slow-path cascode, and apc3 a copy that takes the same code with its outputs
crossed, so that x2 keeps little of the trim offset. Three degenerated tap
transconductors with segmented 6-bit plus sign current DACs take x0, x1 and x2,
sum into a resistive load, and source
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
     - 20
     - 40
     - 40
     - uApp
   * - Input, 200 Mb/s range (PRBS7, NRZ)
     - 2.5
     - 10
     - 10
     - uApp
   * - Photodiode capacitance
     -
     - 200
     -
     - fF
   * - Capacitance at inp, photodiode included
     -
     - 200
     - 300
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
   * - Dummy current error against the mean photocurrent, 800 Mb/s range
     - -0.066
     -
     - 0.066
     - uA
   * - Dummy current error against the mean photocurrent, 200 Mb/s range
     - -0.023
     -
     - 0.023
     - uA

The photodiode's cathode must be biased from a source that is AC-referenced
to vdd, so that supply ripple does not appear across the photodiode. inp sits
at V_R, which follows the supply, and with a quiet cathode the photodiode's
200 fF turns ripple into a current that the receiver cannot tell from light
(see "Supply rejection" below). The testbenches hold the cathode at
VDD + 0.7 V and feed the photocurrent with 100 ps edges. Each output is loaded by one side of a
PMOS-input comparator pair (pfet_01v8, 4/0.15 um, 40 uA tail) and 10 fF of
wire, and every code input is driven from vdd or 0 through 1 kOhm.

Each range's input range is where the transistor eye was run at its ends
and every device keeps 50 mV above Vdsat (``doc/records.rst``, "Input range
on transistors" and "Levels at the upper inputs"). The eye stays open up to
120 uApp at 800 Mb/s and 40 uApp at 200 Mb/s, 449.1 and 582.9 mV at ss_hot,
but at twice the nominal input apc1's slow pair loses its margin at ss_hot
(-1.7 mV at 80 uApp, 1.0 mV at 20 uApp). 200 Mb/s data above 10 uApp belongs
on the 800 Mb/s range, whose nominal input is 40 uApp. The rows hold with up
to 300 fF at inp, photodiode included. At 400 fF the noise at ss_hot reads
210.2 nA and the 200 Mb/s bandwidth 107.6 MHz, both missed.

After the supply ramps up, the output is within 1 mV of its final value
12.3 us after the end of the ramp at tt (12.6 us in the 200 Mb/s range).
After a change of range it takes 8.7 to 9.0 us, as the signal half's
filtered bias lines follow V_R, and after the mean photocurrent halves with
the DC restore following it, 8.0 to 8.3 us (``doc/records.rst``,
"Settling").

The dummy input must carry the mean photocurrent. An error between the two
moves the output like an offset that the trim does not see: 1 uA moves it by
3.2 to 9.7 mV in the 800 Mb/s range and by 15.4 to 47.4 mV in the 200 Mb/s
range over the five corners (``dc_restore`` in ``benches/records.toml``,
2026-12-20). The 3 mV limit less the worst trimmed residual of the ten
samples at each corner in the previous revision's run (1.71 to 2.58 mV)
leaves the errors in the table, set by ff_cold at 800 Mb/s and ss_cold at
200 Mb/s, about 0.3% and 0.5% of the mean photocurrent. This revision's
samples keep 2.17 to 2.70 mV, which leaves less, and the table was not
computed again.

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

The figures below were made by ``bash .ci/run`` on a clean clone of
revision 1903eca (2026-12-21): ``signoff run signoff/coife.toml``, with the
line alone from ``signoff run signoff/delay_line.toml`` and the levels margin
from ``signoff run signoff/levels.toml`` in the same run. The receiver's run
ended SIGNOFF OPEN. Its one failing row, supply_rejection at ss_cold, and the
planted fault aimed at it, which signoff cannot count while the row is
missed, stand in ``signoff/pending``. Minimum and maximum are taken over the five corners,
with the corner in parentheses. Where a row covers ten mismatch samples,
typical is the worst sample at tt and maximum the worst over the corners. The
eye rows come from the eye testbenches, which calibrate the receiver at each
corner before the transistor run, so every corner has its own codes. Every
other testbench takes its corner's code file.

The source column says what was simulated. "Schematic, extracted line" means
every block on transistors from its schematic, except the delay line, which is
simulated from its extracted layout (Magic, capacitance only, fingers merged).
"Model" rows compare the Python model with the transistors at the same codes.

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
     -
     - 257.6
     -
     - at least 50
     - mV
     - schematic, extracted line
   * - Eye at 800 Mb/s, 40 uApp PRBS7, every corner
     - 128.0 (ff_hot)
     - 257.6
     - 363.2 (ss_cold)
     - at least 50
     - mV
     - schematic, extracted line
   * - Eye at 200 Mb/s, 10 uApp PRBS7, tap1 only (own row)
     - 154.6 (ff_hot)
     - 315.3
     - 453.2 (ss_cold)
     - at least 50
     - mV
     - schematic, extracted line
   * - Model eye against the transistor eye, 800 Mb/s
     - 2.4 (ff_hot)
     - 3.0
     - 9.2 (ss_cold)
     - at most 15
     - %
     - model
   * - Model eye against the transistor eye, 200 Mb/s
     - 1.0 (ss_cold)
     - 5.1
     - 11.6 (ff_cold)
     - reported
     - %
     - model
   * - Ideal FIR from the chosen codes against the transistor output, 800 Mb/s
     - 1.9 (ss_hot)
     - 1.9
     - 3.1 (ff_cold)
     - reported
     - %
     - model
   * - Transimpedance, 800 Mb/s range, 10 MHz
     - 64.73 (ff_hot)
     - 66.05
     - 67.30 (ss_cold)
     - 64 to 68
     - dBohm
     - schematic, extracted line
   * - Transimpedance, 200 Mb/s range, 10 MHz
     - 76.78 (ff_hot)
     - 77.98
     - 79.08 (ss_hot)
     - reported
     - dBohm
     - schematic, extracted line
   * - Bandwidth, 200 Mb/s range
     - 192.4 (ss_hot)
     - 235.7
     - 329.4 (ff_cold)
     - at least 120
     - MHz
     - schematic, extracted line
   * - Input-referred noise, 1 to 600 MHz, 800 Mb/s range, at ss_hot
     -
     -
     - 165.7 (ss_hot)
     - at most 200
     - nA
     - schematic, extracted line
   * - Input-referred noise, stretch
     -
     -
     - 165.7 (ss_hot)
     - at most 120
     - nA
     - schematic, extracted line
   * - Tap spacings in the receiver at the chosen bank code
     - 0.907 (ff_cold)
     - 0.925, 0.925
     - 0.956 (ss_hot)
     - 0.893 to 0.987
     - ns
     - schematic, extracted line
   * - Tap spacings of the line alone at the chosen bank code
     - 0.906 (ff_cold)
     - 0.922, 0.922
     - 0.966 (ss_cold)
     - 0.893 to 0.987
     - ns
     - extracted
   * - Tap transconductance DNL, largest of the three tables (own row)
     - 0.010 (tt)
     - 0.010
     - 0.042 (ss_cold)
     - at most 0.5
     - LSB
     - schematic
   * - Tap transconductance DNL, ten samples at tt and ss_cold (own row)
     -
     - 0.190
     - 0.251 (ss_cold)
     - at most 0.5
     - LSB
     - schematic
   * - Steps against a tap table's direction, same samples (own row)
     -
     - 0
     - 0 (tt, ss_cold)
     - 0
     - steps
     - schematic
   * - Output offset after trim, ten samples, both ranges
     -
     - 2.56
     - 2.70 (ss_cold, 800)
     - at most 3
     - mV
     - schematic, extracted line
   * - Output offset before trim, ten samples, both ranges
     - -55.4 (ss_cold)
     - -44.4 to 38.5
     - 47.7 (ss_cold)
     - reported
     - mV
     - schematic, extracted line
   * - Output offset sigma before trim, 800 and 200 Mb/s, stretch
     - 16.1 (ff_hot, 200)
     - 24.4, 24.0
     - 31.2 (ss_cold, 200)
     - at most 5
     - mV
     - schematic, extracted line
   * - Phase margin of each TIA half, both ranges
     - 81.9 (ff_cold)
     - 88.1
     - 103.2 (ss_hot)
     - at least 45
     - deg
     - schematic, extracted line
   * - Phase margin of the cm, sum-node and reference loops, both ranges
     - 69.2 (ff_cold)
     - 73.3
     - 108.3 (ff_cold)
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
   * - Smallest Vds - Vdsat at the mean, peak, trough and dark input, trim codes 0, 16 and 31 (own row)
     - 58.1 (ss_hot)
     - 90.4
     - 136.2 (ff_cold)
     - at least 50
     - mV
     - schematic
   * - Supply power, both ranges, at tt
     -
     - 23.20, 23.26
     -
     - at most 36
     - mW
     - schematic, extracted line
   * - Supply to output, cathode following the supply, 1 MHz to 1 GHz, 800 and 200 Mb/s (own row)
     - -22.5 (ff_hot, 200)
     - -12.95, -18.13
     - -10.72 (ss_cold, 800)
     - at most -12
     - dB
     - schematic, extracted line
   * - Supply to output, quiet cathode, 800 and 200 Mb/s, reported
     - 10.40 (ff_hot, 800)
     - 16.47, 16.45
     - 19.69 (ss_cold, 800)
     - reported
     - dB
     - schematic, extracted line
   * - Code drift from the committed code files, both ranges (own row)
     - 0
     - 0
     - 0
     - at most 2
     - LSB
     - model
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
outp - outn with the corner's calibrated codes. The offset rows use ten fixed
mismatch seeds at each corner and range, with both inputs dark and the
corner's calibrated codes. The phase
margins are the smallest and largest of all loops at each corner, so the
maximum is the best loop. The logic rows do not depend on the analog corners,
and the slacks are the worst of the kit's slow (ss, -40 C, 1.60 V) and fast
(ff, -40 C, 1.95 V) Liberty corners with a 5% derate. The model's eye reads
high at most corners because the transistors compress at the peak of the
pattern. The 200 Mb/s model error is printed by ``eye_200`` and judged by no
row.

.. list-table:: Codes in the committed code files (``benches/codes``, written by ``make codes``)
   :header-rows: 1

   * - Corner
     - bank
     - tap0
     - tap1
     - tap2
     - tap1_200
   * - tt
     - 3
     - 0
     - 63
     - -37
     - 53
   * - ss_cold
     - 1
     - -6
     - 63
     - -34
     - 54
   * - ss_hot
     - 0
     - -7
     - 63
     - -41
     - 51
   * - ff_cold
     - 6
     - 10
     - 63
     - -36
     - 55
   * - ff_hot
     - 5
     - 1
     - 63
     - -41
     - 53

The trim is not held in a code file. Every testbench runs at the mid code 16,
except where it searches the trim, and with nominal devices the search picks
code 16 at every corner and in both ranges.

Calibration and trim
--------------------

The codes are found for each corner and range. The rows are met with codes
found at the die's present temperature. A bank code or a trim found at one
end of the temperature range and held at the other fails the tap spacing and
the trimmed offset limits, so both must be found again after the die's
temperature moves, the trim with both inputs dark. The Python model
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
   mapped to the code whose transconductance at 10 MHz, over its tap's
   full-scale value, lies nearest the weight. The code is found by bisection
   over both signs, which the monotonic tables allow, and the measured
   transconductance includes the degeneration nonlinearity.
4. The offset trim is found on the transistors with both inputs dark (0 A)
   and the tap codes set. The offset at code 16 gives a first guess on a
   line of 4.5 mV a code, and each later guess lies on the straight line
   through measured codes, until two neighbouring codes have offsets of
   opposite sign; the search keeps the better of the two, or an end code
   when the offset lies beyond the trim's range. The search runs in each range, because the trim reaches the
   output only through tap1 and tap2.

In the 200 Mb/s range only tap1 runs. Its code tap1_200 is set so that the
peak of the main pulse at 200 Mb/s and 10 uApp equals that of tap1 at full
scale at 800 Mb/s and 40 uApp, so the comparator sees the same level in both
ranges and the trim step at the output stays as small as at 800 Mb/s. The
codes are written to the registers of ``coife_ctrl`` (tap0, tap1, tap2,
tap1_200, bank, trim800, trim200).

The eye testbenches (``eye`` and ``eye_200``) run this procedure at each
corner and then the PRBS7 pattern on the whole receiver on transistors with
the chosen codes. They also print the model's eye for the same codes, and the
ideal three-tap FIR built from the chosen codes (taps spaced 0.94 ns, each the
transconductance of its code) applied to the transistors' signal at x0 and
compared with their output. Its common gain, an output offset and the latency
of the tap and output stages are fitted, and the error is the rms over one
pattern period in percent of the main cursor. Every other testbench runs with the
codes of its own corner, from the generated file ``benches/codes/CORNER.spice``
(bank, tap0, tap1, tap2 and tap1_200), which ``make codes`` writes from the
eye testbenches. A corner without a file fails with the file's name. The
offset testbench searches the trim of each mismatch sample with those codes,
and the other testbenches hold the trim at its mid code 16. Each eye
testbench prints the largest difference between its fresh codes and the file
(code_drift, at most 2 LSB).

The trim LSB at the output, each sample's span from code 0 to code 31 over 31
steps, is 4.1 to 6.0 mV in the 800 Mb/s range and 3.3 to 5.6 mV in the
200 Mb/s range over the 30 samples of ``make offset-record``, and the chosen
trim codes of CI's ten samples lie between 6 and 27 of the range 0 to 31. Over 30 samples the trim's range falls short in
the 200 Mb/s range: 4 of 300 samples at tt, ss_cold and ss_hot stop at code
0 with 3.81 to 19.08 mV left (``doc/records.rst``, "Offset trim over 30
samples"). A die whose offset lies beyond the trim's range in that range
cannot be trimmed to the 3 mV limit. The copy in apc3 takes the same code with its outputs crossed, so x2
keeps little of the trim offset and tap2 does not take it back from tap1's
share at 800 Mb/s.

Supply rejection
----------------

Ripple on vdd reaches the output through two paths. The photodiode sits
between inp, which follows the supply through V_R, and its cathode, so a
cathode that does not follow the supply turns ripple into signal current:
with a quiet cathode the output reads 10.4 to 19.7 dB per volt at its worst
over 1 MHz to 1 GHz. With the cathode AC-referenced to vdd, as required
above, the receiver reads -12.95 dB at tt and -10.72 dB at ss_cold at its
worst, near 550 MHz in the 800 Mb/s range (``psrr``, the clean-clone CI run).
The TIA's halves and their filtered reference follow the supply alike, and
the delay line's bank and trim bits are put on vdd by ``code_buf``, so the
code drivers of the chip need not share its supply.

Typical characteristics
-----------------------

The plots are generated files. ``make datasheet`` draws them with
``doc/plots.py`` from the run folders of a sign-off run
(``build/signoff/coife/spec``), or from another folder given as
``RUN=DIR/spec`` after ``signoff sim ... --out DIR``, and stops with the name
of the first run or file that is missing. ``PLOTS`` selects some of them.

The plots below were drawn by ``make datasheet`` from the run folders of the
clean-clone CI run of the table (``signoff run signoff/coife.toml``, revision
1903eca, 2026-12-21, for the tap, offset and eye plots, of which only the
tap plot changed, and revision 9128806, 2026-12-20, for the others).

.. figure:: eye.png

   outp - outn and x0 folded over two bit periods at 800 Mb/s and 40 uApp
   PRBS7, at tt and at the corner with the smallest eye (ff_hot), each with
   its calibrated codes (``eye``).

.. figure:: psrr.png

   Differential output per volt of supply ripple, 1 MHz to 1 GHz, at the
   mean input in both ranges and at every corner, with the photodiode cathode
   following the supply (solid, the judged case) and quiet (dotted), and the
   -12 dB limit (``psrr``).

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

Drawn delay line
----------------

The delay line is the drawn block: the four cells with their banks, the trim
mirror and its crossed copy in apc3, and the dummy input on x2. It is written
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
     - 200,700 um2
   * - Extracted wiring capacitance
     - 8,078 fF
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

Every row of the specification is met at every corner. One own row is
missed and stands in ``signoff/pending``:

* Supply rejection with the cathode following the supply reads -10.75 dB at
  ss_cold in the 800 Mb/s range against -12 dB, and -12.87 to -16.87 dB at
  the other corners. The TIA's own path is removed (design notes, "Supply
  rejection"). What remains near 550 MHz comes from the drawn delay line,
  whose path is not yet found.

Two stretch rows are missed, and they gate nothing:

* The input-referred noise is 165.7 nA at ss_hot against the stretch limit of
  120 nA. The TIA's signal half and the first two delay cells make the largest
  shares, as the design notes show under "Noise above its limit".
* The output offset sigma before trim is 16.1 to 31.2 mV over CI's ten
  samples against the stretch limit of 5 mV. The spread grows through the
  line and the taps, and the trim removes it, so each of CI's ten samples
  meets the 3 mV limit after trim; over 30 samples four in the 200 Mb/s range
  do not.

The shorter side of the trim's span, on the weakest of the 30 samples of
the offset record, reaches 2.0 to 3.1 standard deviations of the untrimmed
offset at 800 Mb/s and 1.6 to 2.6 at 200 Mb/s (``doc/records.rst``), against
4.5 aimed at. It is not a limit row, and it stands in ``signoff/pending`` as
``trim_reach``. The LSB varies by a factor of up to 1.5 over the samples of
one corner, so a wider reach would leave the strongest samples more than 3 mV
after trim. Closing it needs a smaller untrimmed spread or a sixth trim bit,
and it is not done in this revision.

The segmented tap DACs read at most 0.042 LSB of differential nonlinearity on
nominal devices at every corner, and at most 0.190 LSB at tt and 0.251 LSB at
ss_cold over ten mismatch samples, with no step against a table's direction.

Long records (eye and estimated bit error ratio against input amplitude up to
the nominal input, the input range on transistors, the capacitance at inp,
the DC-restore error and settling) are kept in ``doc/records.rst``.
