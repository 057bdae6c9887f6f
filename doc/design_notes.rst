Design notes
============

Each entry records a design failure met while the circuits were built, with
its cause and the fix that the netlists carry. Figures are from ``signoff sim``
runs of the development testbenches in ``benches/blocks`` at the corner named.

Bias
----

Core current too high
   The beta-multiplier core settled near 40 uA and the reference amplifier's
   tail left saturation. The degeneration resistor (l = 20 um) was too short.
   It is now l = 50 um, which gives about 7 uA a branch.

PMOS threshold against length
   The pfet_01v8 threshold rises from 0.74 V at L = 0.15 um to 1.19 V at
   L = 1 um (tt). Long PMOS loads pulled nodes to the rail and V_CM came out
   100 mV low. PMOS devices in the bias and error-amplifier paths use
   L = 0.5 um or less (0.25 um for the amplifier load).

Reference loop margin
   The reference amplifier had 54 degrees of phase margin. Its compensation
   capacitor is now 3.2 pF, which gives at least 69 degrees at every corner.

Headroom at ss_cold
   The reference pair's tail had 35 mV of margin at ss_cold. The pair moved to
   W = 32 um, L = 0.5 um.

TIA
---

Mirror error from short PMOS
   Copies at L = 0.15 um with unequal Vds gave a 1.8 mA tail instead of
   1.3 mA and load sources at half their value. The 1:1 copies use L = 0.5 um,
   and the load-source diode has a 1.5 R_B resistor from drain to gate so that
   its Vds matches the load sources.

Error amplifier offset
   The common-mode amplifier's output sits near VDD - 0.25 V while its diode
   sits near VDD - 0.9 V, which gave 27 mV of systematic offset. A resistor of
   0.67 V between the diode's drain and gate cut it to 1.5 mV (12 mV remain at
   ss_cold).

Tail noise
   The input-referred noise was 159 nA at ss_hot, because the tail's noise
   splits into the signal device as much as the pair's own. Degenerating the
   tails with 0.75 V_D cut the tail share from 52 to 15 nA a half.

Loop gain
   The loop gain stayed at 2.5 to 2.8, limited by the pair's output
   resistance (about 1 kohm at L = 0.15 um) and by body effect. An NMOS
   cascode with its gate at VDD and pair bodies on the tail node raised it to
   3.2 at tt. The bodies on the tail node need an isolated p-well (deep
   n-well) when the TIA is drawn.

Transimpedance feed-through
   The input current also reaches the output through Rf into the amplifier's
   output resistance, so Z = (A Rf - R_o)/(1 + A), and the first cut read
   0.6 dB low. R_a was lengthened to 7.1 um.

Delay line
----------

Mirror ratios off by up to 24%
   The kit selects model bins by total width, so narrow or mixed-width devices
   did not match their references. The diode is w = 8 um in four fingers,
   every tail uses the same 2 um finger, every matched device is 7 um wide or
   more (the half cell too), and trim units are separate w = 1 um, l = 2 um
   devices.

Bank range against the corners
   The cascode gm is 1.55 times its tt value at ff_cold and 0.77 times at
   ss_hot. That 2:1 spread is more than eight codes at under 8% a step can
   cover. A resistor between each bank node and its cascode source (about
   96 ohm full, 190 ohm half) makes tau = C (R_s + 1/gm) and cuts the spread
   of the delay to 1.64:1.

Cell magnitude droop
   The cell's magnitude fell 3 dB by 1 GHz, because minimum-size unit drivers
   put about 3 kohm in series with the units. The drivers are now a 16 um pfet
   and a 4 um nfet.

Gain centring
   A bleed current into the bank nodes pulled the cell gain to -0.6 dB at tt.
   The bleed was removed and the pairs were widened to 20 and 45 um (full) and
   10 and 22.5 um (half).

Trim step
   The trim LSB came out 1.0 mV at apc1's output instead of 1.3 mV, because
   part of the steered current flows into the slow pair's output conductance.
   The unit was raised from I_u/26 to I_u/20.

Second spacing long
   The x1 to x2 spacing read up to 2.4% longer than x0 to x1 on the schematic,
   because the wire estimates of the half cells were not scaled, and 14% longer
   on the first extraction, because the half cells' wiring does not halve with
   their devices while their load resistors double. The cells are now stacked
   in two columns with x1 crossing between them, the dummy input on x2 is
   3.5 um a side, and the half cells' series resistor is 170 ohm, 10% under
   twice the full cell's. The extracted spacings agree within 1.5% at every
   corner.

Slow-pair headroom at ss_hot
   The drop across the series resistor left the slow pair 70 mV above Vdsat at
   ss_hot. The cascode gates moved from V_CM + 0.2 V to VDD, which gives 97 mV
   and costs about 8% of output pole.

Drawn delay line
----------------

Resistor widths not drawable
   The loads and series resistors were 2, 3, 4 and 6 um wide, which the kit's
   generators cannot draw. Each is now two parallel units of width 5.73, 2.85
   or 1.41 um with the same resistance at tt, which moved the spacings by
   6 ps.

Instances off their box
   Magic's ``getcell`` placed instances 53 internal units off the box, which
   shorted every strip in the first extraction. The script moves each
   instance onto its box and checks where it landed.

Differential halves coupled
   Tracks sorted by name put n1p next to n1n (46 fF) and b1p next to b1n
   (32 fF). Tracks and spines are ordered so that a quiet net or an empty
   track separates the two halves.

Metal4 drops
   Drops started at the track centre and left half of each via3 uncovered,
   which gave 3,526 DRC errors. They now cover the via.

Latch-up distance
   One well tap per bank left units more than 15 um from a tap (LU.3). There
   is a tap every three units.

N-well notches
   Joining the unit wells with a strip left notches under 1.27 um. The unit
   spacing is 1.3 um.

Two-finger drains
   Source and drain drops on adjacent strips broke the metal4 spacing.
   Two-finger devices take the drain out past the last strip.

Extracted spacing long
   The first extracted line read 1.196 and 1.246 ns at ss_hot at bank code 0,
   against 0.987 ns at most, because each full cell's bank node carries about
   150 fF of wells, gate fringe and wiring where the schematic estimated
   25 fF. The wider cascodes took 8% back. The base unit of every bank went
   from 48.3 to 30 um, which removes about 140 fF from a full cell's node at
   code 0 and keeps every step, so the extracted line reads 0.932/0.942 ns at
   ss_hot (code 0) and 0.973/0.958 ns at ff_cold (code 7)
   (``signoff sim signoff/delay_line.toml delay_ac``, 2026-12-20). The bank
   now spans the corners with no spare code at either end.

Extracted line three times slower
   Magic writes every finger as a device of its own, so the extracted line
   held 2,554 transistors where the schematic has about 600, and an eye at tt
   took 14 minutes under a full CI load and a trim search 2.4 minutes. CI ran
   past 45 minutes. ``make extract`` now merges the parallel fingers of
   Magic's netlist into multi-finger devices (420) and keeps every wiring
   capacitor, and both configurations simulate that netlist, which passes LVS
   and PEX. The spacings agree with the unmerged netlist to four digits at tt
   (0.9158 and 0.9143 ns against 0.9157 and 0.9143 ns), and the eye at tt
   runs in 3.6 minutes again.

Taps and summing load
---------------------

Slow sum node and low tap gain
   The first cut reached 4.8 dB of tap1 gain and a slow sum node. Each 1 mA
   load pfet has about 1.6 kohm of output resistance, close to R_L, and adds
   about 38 fF. The pairs were widened to 30 um, the degeneration lightened
   from about 250 ohm to about 90 ohm (Rs w = 8 um, l = 0.3 um), the sense
   devices shrunk and the wire estimates trimmed.

Sense devices on the sum node
   Common-mode sense devices of 4/0.5 um put 14 fF on each sum node. They are
   now 2/0.15 um.

Half tap gain
   tap_half gave 0.63 of tap1's gain instead of 0.5, because its Rs had not
   been scaled. Rs is doubled in tap_half.

V_D copy reading high
   The local VDD - V_D copy read 13 mV high, because its mirror saw 1.45 V of
   Vds against the diode's 0.75 V. A diode-connected nfet in series (mvc)
   equalizes them.

Follower bandwidth
   The follower sinks shared a long-L reference and put more than 20 fF on
   each output, which held the bandwidth near 4 GHz. The sinks now use
   L = 0.5 um.

Sum loop at ss_cold
   The error amplifier could not pull the pfet gates down to 0.46 V at ss_cold
   and lost its gain, and the simpler amplifiers left up to 58 mV of
   systematic offset. The amplifier now drives an nfet that sets the current
   of a diode copy of the load pfet (mpd), with short pfet loads at matched
   densities. The error is -0.6 to +5.5 mV over the corners.

Sum loop oscillation
   With the gate driver added, the loop oscillated (-8 degrees of margin),
   because the pole at the pfet gates sits near 230 MHz. The amplifier tail
   was halved, mpd enlarged, and 1.8 pF of MIM placed on the amplifier
   output.

DAC steps from narrow units
   The first tap DACs drew bit 5 to bit 2 from fingers 5 um wide and bits 1
   and 0 from single devices of 2.5 and 1.25 um (0.625 um in tap_half). The
   narrow devices carried about 20% less current a unit, so every carry into
   bit 2 and above came out long, and the transconductance tables read 0.53
   LSB of differential nonlinearity in tap1 and 1.08 in tap_half
   (``tap_dev_codes``, tt, 2026-12-20). Every unit is now one finger of
   1.25/0.5 um, bit k is 2^k such fingers, and the reference diode is made of
   the same fingers (four in tap, eight in tap_half, so that its unit is half
   as large). The ``taps`` testbench reads 0.17 LSB at tt against a fifth-order
   polynomial and 0.014 LSB against the degenerated-pair fit of
   ``model/taps.py``, whose steep end near full scale a polynomial cannot
   follow. At the other corners it reads 0.30 to 0.38 LSB (``signoff run
   signoff/coife.toml``, 2026-12-20), with bit 0 about 9% light at ss_cold.
   The kit scales each device's corner threshold shift by its total width,
   so a 40 um bit-5 device moves less than the 1.25 um bit-0 device. Only
   separate devices of one width for all 63 units of each DAC side would
   remove it, which adds about 750 transistors to the receiver and slows
   every testbench that holds it, so the DACs are left as multi-finger
   devices and the tap_dnl row (at most 0.5) is met with this error.

Receiver
--------

Inverted output
   The first whole-receiver eye read -207 mV, an open eye of the wrong sign,
   because the signal half of the TIA falls with light while the taps were fed
   with it as the positive rail. The top now names the dummy output as the
   positive rail of x0 (x0d), so a positive tap code gives a positive output
   for light.

Eye run time
   With 1,500 devices the eye took 15 minutes a corner at a 10 ps step over
   two pattern periods. The bank decoder is now shared by the twelve banks
   (385 fewer devices), the step is 25 ps and the run ends after one pattern
   period past 38 ns, which gave 3 minutes at tt with the same opening.

Noise above its limit
   The first whole receiver read 286.6 nA at ss_hot against the 200 nA limit.
   The delay line made about half of the output noise power and the TIA a
   quarter, and no change of cell current inside the power limit closes that.
   The fix is the post-amplifier pa (6.6 dB at tt) between the TIA and the
   delay line, a low-pass of about 90 kHz between the dummy output and pa, and
   the same filter on the signal half's V_R, tail gate and load-source gate
   lines, so that the dummy half and the bias chain add no noise in band. The
   sum-node loads were halved to keep the eye near its earlier size, so the
   post-tap stages did not need more current. The table gives
   each block's share at ss_hot from ``noise_dev`` (``signoff sim
   benches/blocks/blocks.toml noise_dev --corner ss_hot``, 2026-12-19), the
   devices of a block adding in power.

   .. list-table::
      :header-rows: 1

      * - Block
        - First cut (nA)
        - With pa and filters (nA)
      * - TIA signal half
        - 101.7
        - 102.0
      * - TIA dummy half
        - 102.1
        - 1.3
      * - TIA bias, cm loop, filters and reference
        - 7.8
        - 5.6
      * - pa
        -
        - 60.6
      * - apc1 and apc2
        - 206.2
        - 91.7
      * - apc3 and apc4
        - 79.1
        - 35.9
      * - taps
        - 91.5
        - 39.2
      * - sum node and followers
        - 64.4
        - 31.8
      * - whole receiver
        - 286.6
        - 162.4

   The row was run twice on the way, at 169.5 nA with pa and the filters
   alone and at 162.4 nA once the cascodes and sum-node pfets below were
   widened.

Thin margin of the sum-node sources at ss_hot
   The load pfets of the sum node kept 52.7 mV above Vdsat at ss_hot, just
   above the 50 mV of the levels row, and 45 mV at the peak input once pa
   doubled the swing. The halved sum loads take a smaller share of the
   current off the pfets, and the pfets are now 140 um wide (mpd 28 um, the
   same ratio), which gives 72 mV at the ss_hot peak.

Slow-pair headroom at the peak input
   With pa's gain a run of ones raises every slow-pair gate by about 45 mV
   and its current by about 40%, and apc1's slow pair kept only 19 mV above
   Vdsat at ss_hot (apc3 28 mV). The cascodes were doubled to 64 um (32 um in
   the half cells), which puts them near weak inversion and raises the bank
   node. The margin is now 61 mV (57 mV in apc3) at the ss_hot peak, and the
   spacing fell by about 8%, so the schematic line picked bank code 1 at ss_hot
   and code 7 at ff_cold. The extracted line picks 0 and 6.

Trim reach after pa
   Halving the sum loads halved the trim's reach at the output. The trim
   reference now feeds I_u into the unit diode, so each unit is I_u/10. With
   the extracted line (``signoff run signoff/coife.toml``, 2026-12-20) the LSB
   at the output is 3.0 to 4.3 mV over the corners and ranges, taken from the
   untrimmed offsets against the chosen codes of the ten seeds, and the reach
   is 3.3 to 6.5 standard deviations of the untrimmed offset. The 800 Mb/s
   range at tt, ss_cold, ss_hot and ff_cold stays under four (3.3 to 3.9),
   and the chosen codes run from 8 to 24. An LSB of 4 mV reaches four
   standard deviations only below 15.5 mV, and the spread grows through the
   line (sigma 6.9 mV at x0, 11.5 at x1, 18.6 at x2 and 26.5 at the sum node
   on the schematic at tt), so closing the gap needs about four times the
   device area of the cells and taps. It is not done in this cut.
   At trim codes 0 and 31 apc1's slow pair keeps 72 mV or more at ss_hot
   over the levels conditions. apc3's slow pair falls to 34 mV there, because
   a circuit without mismatch passes the whole trim offset on to apc3. A code
   at either end is chosen only to cancel an offset of the same size, which
   this run does not model (scratch copy of ``levels`` with the trim code
   set, 2026-12-19).

pa output level
   The first pa read a drop 4 to 5% under V_D at every corner, because its
   tail runs at a lower Vds than its diode. The tail is 100 I_u for loads of
   R_B/48, which gives 331.7 mV at tt against 333 mV.

Trim step in the 200 Mb/s range
   The first calibration set tap1_200 at full scale, like tap1. That raised
   the 200 Mb/s gain from the line to the output by about 30% against the
   earlier fixed code of 48, so the trim step at the output grew to about
   6.3 mV at ss_cold, and sample 5 kept 3.08 mV after trim against the 3 mV
   limit (``signoff run signoff/coife.toml``, 2026-12-20). The calibration now
   sets tap1_200 so that the main pulse at 200 Mb/s peaks where tap1's does at
   800 Mb/s at full scale, which gives code 53 at tt and the same level to the
   comparator in both ranges. The worst sample at ss_cold then keeps 2.30 mV
   (``signoff sim signoff/coife.toml offset --corner ss_cold``).

Codes of another corner
   The offset, noise, power and levels testbenches ran with the codes that
   the calibration picked at tt, at every corner. With its own codes the
   noise at ss_hot read 171.5 nA against 167.0 nA with the tt codes
   (``signoff sim signoff/coife.toml noise --corner ss_hot``, 2026-12-20,
   before the supply-rejection change). A plain deck cannot tell its corner
   by name, and a table keyed on supply and temperature would hand a
   crossing the codes of the locked corner that shares them. Each corner now
   has a generated code file, the decks run through ``model.deck``, which
   includes the file of the corner that signoff names, and a corner without
   a file fails.

Crossed corners
---------------

The locked corners move process, supply, temperature and passives together.
Each block's shortest testbench was run once at eight crossings inside the
specification's ranges, from ``benches/crossed.toml`` with ``signoff sim``
(schematic, 2026-12-19): ss at 1.98 V and -20 C, ff at 1.62 V and 85 C with
either passive corner, ff at 1.98 V and -20 C with slow passives, ss at
1.62 V with fast passives at -20 C and 85 C, and sf and fs at 1.62 V and
85 C. No block stopped working and every row was met. The thinnest figures
were the transimpedance at ff, 1.62 V, 85 C (64.20 dBohm against 64), the
levels margin at ss, 1.62 V, 85 C with fast passives (50.4 mV against 50),
the 200 Mb/s bandwidth at ff, 1.62 V, 85 C with slow passives (161.9 MHz) and
the eye at ff, 1.62 V, 85 C (76.9 mV at the fixed tt codes). The TIA loops
kept 79.2 degrees or more and the other loops 70.6 degrees or more, both
spacings found a bank code between 1 and 6, and start-up reached its
operating point at every crossing. The crossings are not sign-off corners, so
CI does not run them.

Testbenches
-----------

Eye window of exactly one period
   The first eye_200 post run failed with "window shorter than one pattern
   period", because a 635 ns window came out a little short after rounding.
   The window is 38 to 674 ns.

Loop counters in control loops
   A vector made after an analysis belongs to that analysis's plot and
   disappears when the next analysis starts a new one. Loop counters are made
   before the first analysis, in the const plot.

Word comparison in control loops
   In ngspice, ``if $word = ref`` compares as numbers and is silently false.
   Loops that branch on a word use ``strcmp``.

Values kept across an analysis
   The first DC-restore testbench failed with "vector balanced is not
   available", because the output of the first operating point belonged to
   that analysis's plot and the second operating point started a new one. A
   value that must outlive its analysis is kept in a control variable
   (``set balanced = $&balanced``).

Supply rejection
----------------

The ``supply_rejection`` row holds the differential output per volt of ripple
on the supply at -12 dB or less from 1 MHz to 1 GHz, in both ranges at the
mean input (``benches/psrr.sp``). The photodiode cathode is AC-referenced to
the supply, and the comparator supply and the code drivers stay quiet. The
same figure with a quiet cathode is reported only. inp sits at V_R, which
follows the supply, so with a quiet cathode the photodiode's 200 fF turns
ripple into a current that no circuit of the receiver can tell from light.
The cathode must therefore be returned to the supply.

Signal half against its filtered reference
   With the cathode following the supply, the first receiver read up to
   +3.5 dB at tt and +7.4 dB at ss_cold, most of it above 200 MHz, and the pa
   input x0s - x0r up to -6.4 dB at tt. In the signal half of the TIA, inp,
   tailp, cp, midp, fbp and x0s all follow the supply, while x0r is held at
   vdd by its filter capacitors. Every capacitance from one of those nodes to
   a quiet node drew ripple current, which the signal half amplified like
   photocurrent and which x0r did not carry. The largest were the cascodes'
   junctions to the substrate (with their body effect), the gate of the r_b
   bypass switch, which sits at vss in the 800 Mb/s range, the tail's drain
   capacitance, the input pad and the wiring. The fix has four parts.

   - The cascodes xm6p and xm6n sit in p-wells of their own with the body on
     the source.
   - The bypass switch gates take rngq, which reaches the inverter output
     through about 90 kohm and is held to vdd by 450 fF (``tia_ripple``).
   - A 120 fF capacitor from vdd into each tail's degenerated source takes
     the tail's ripple current off the tail (``tia_ripple``).
   - Every node of both halves that follows the supply is drawn over a metal
     plate tied to vdd, and the halves' poly resistors sit on an n-well tied
     to vdd. The wire estimates of these nodes, the input pad's included,
     return to vdd. This is a drawing requirement of the TIA.

   The pa input now reads -37.6 dB at most at tt in the 800 Mb/s range, and
   x0 -30.8 dB.

Delay line codes on a quiet rail
   With the TIA fixed, ss_cold still read -10.1 dB in the 800 Mb/s range
   (``signoff sim signoff/coife.toml psrr --corner ss_cold`` at revision
   72b222a). The delay line makes the complement of each bank and trim bit on
   vdd, while the testbench drives the bits from a quiet rail, so the two
   sides of every trim and bank switch sat on different references and the
   line itself turned ripple into a differential signal. ``code_buf`` puts
   every bank and trim bit on vdd before the line, and ss_cold reads
   -12.3 dB. A split of the supply by block, in a scratch copy of the
   testbench, still puts most of what remains at ss_cold, near 550 MHz, in
   the drawn line.

Parts placed for their draws
   The mismatch samples draw their values in netlist order. With the new
   capacitors and resistor inside the TIA, every later block drew new values,
   and sample 1 at ss_cold, 200 Mb/s, came out with -77.4 mV before trim,
   beyond the trim's reach (8.0 mV after trim, ``signoff sim
   signoff/coife.toml offset --corner ss_cold --samples 10``).
   ``tia_ripple`` and ``code_buf`` were then placed after every other block,
   so that the samples stayed those the trim had been sized against. That
   hid exactly the failure that the run had shown, and the trim's reach on
   fresh samples is the subject of "Trim reach on fresh samples" below.
   ``tia_ripple`` now follows the TIA and ``code_buf`` precedes the line in
   ``coife_core``, as the circuit reads, and every row is judged on the
   draws that result. With this order the ten CI samples at ss_cold and 200
   Mb/s read -39.1 to 25.9 mV before trim and 2.25 mV at most after it
   (``signoff sim signoff/coife.toml offset --corner ss_cold --at
   mbps=200``, 2026-12-20).

The table gives the largest figure from 1 MHz to 1 GHz
(``signoff sim signoff/coife.toml psrr --corner CORNER``, 2026-12-20), in dB,
800 and 200 Mb/s ranges. The first receiver is revision 36b1480.

.. list-table::
   :header-rows: 1

   * - Corner
     - First receiver, cathode following
     - Cathode following
     - Quiet cathode (reported)
   * - tt
     - 3.5, 0.8
     - -15.0, -17.8
     - 16.4, 16.3
   * - ss_cold
     - 7.4, 4.4
     - -12.3, -15.1
     - 19.4, 19.2
   * - ss_hot
     - 2.7, 0.7
     - -15.8, -17.9
     - 14.6, 15.0
   * - ff_cold
     - 2.7, -0.2
     - -15.6, -18.5
     - 18.2, 17.8
   * - ff_hot
     - -3.7, -6.4
     - -19.4, -22.1
     - 10.4, 10.5

The aim of -20 dB is met only at ff_hot.

The per-block noise at ss_hot comes from ``noise_dev`` (``signoff sim
benches/blocks/blocks.toml noise_dev --corner ss_hot``, 2026-12-20), the
devices of a block adding in power. The noise row itself reads 163.1 nA
against 167.0 nA (``signoff sim signoff/coife.toml noise --corner ss_hot``).
The switch gates no longer pass the range inverter's noise, and the later
stages' shares fall by about 2% with the slightly higher transimpedance at
ss_hot (67.17 against 67.06 dBohm).

.. list-table::
   :header-rows: 1

   * - Block
     - Before (nA)
     - After (nA)
   * - TIA signal half
     - 101.4
     - 99.1
   * - TIA dummy half
     - 1.3
     - 0.4
   * - TIA bias, cm loop, filters, tia_ripple and reference
     - 5.6
     - 4.2
   * - code buffer
     -
     - 0.7
   * - pa
     - 60.3
     - 59.0
   * - apc1 and apc2
     - 92.9
     - 90.7
   * - apc3 and apc4
     - 41.2
     - 40.4
   * - taps
     - 42.6
     - 41.7
   * - sum node and followers
     - 33.9
     - 33.2
   * - whole receiver
     - 165.1
     - 161.3

The rows that the change could move were run again at their tightest corner
(``signoff sim signoff/coife.toml BENCH --corner CORNER``, levels from
``signoff/levels.toml``, 2026-12-20). The earlier figures are those of the
README.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Before
     - After
   * - transimpedance_800 (dBohm)
     - ff_hot
     - 64.67
     - 64.73
   * - bandwidth_200 (MHz)
     - ss_hot
     - 189.1
     - 192.4
   * - tia_stability, loop_stability (deg)
     - ff_cold
     - 81.7, 69.2
     - 81.9, 69.2
   * - startup
     - ss_cold
     - 1.000
     - 1.000
   * - levels_margin (mV)
     - ss_hot
     - 55.6 (tia xm1p)
     - 58.1 (sum xmpn)
   * - eye (mV), model_eye (%)
     - ff_hot
     - 125.2, 1.5
     - 125.4, 3.3
   * - tap_spacing (ns)
     - ff_cold
     - 0.915, 0.904
     - 0.915, 0.904
   * - offset_trimmed (mV), 10 samples
     - ss_cold
     - 2.30
     - 2.24
   * - power (mW)
     - tt
     - 23.12, 23.18
     - 23.12, 23.18

Row missed at ss_cold after the merge
   With the TIA fix alone the row read -12.3 dB at ss_cold. Joined with the
   redrawn delay line (wider slow-path cascodes, crossed trim copy), the
   segmented tap DACs and the codes of this revision, the clean-clone run of
   ``signoff run signoff/coife.toml`` (2026-12-20) read -10.75 dB at ss_cold
   in the 800 Mb/s range, with tt at -12.95 dB, ss_hot -12.87 dB, ff_cold
   -14.30 dB and ff_hot -16.87 dB. In scratch runs the schematic line was
   about 13 dB quieter than the extracted line near 550 MHz, and making every
   capacitor between the p and n nets of the line equal did not remove the
   difference, so the path inside the drawn line is not yet found. The row
   stands in ``signoff/pending`` with this figure.

Trim ends
---------

Slow pairs under the levels margin at the trim ends
   The levels testbench runs at trim codes 16, 0 and 31. At codes 0 and 31
   apc3's slow pair kept 40.5 and 41.6 mV at ss_hot and 48.7 mV at ss_cold
   against 50 mV, and apc1's kept 50.4 mV at ss_hot (``signoff sim
   signoff/levels.toml levels --corner ss_hot``, schematic line). The pair's
   Vds is its bank node less its tail. The bank node sits one cascode Vgs
   below VDD (0.89 V at ss_hot, of which 0.21 V is body effect in the
   threshold) and one series-resistor drop below that (65 mV at 327 uA). The
   tail sits one pair Vgs below the higher input. At the trough input and code
   16 this leaves apc3's loaded device 196 mV against 132 mV of Vdsat. At
   code 0 the trim adds 35 mV to x1, the loaded device takes 332 uA instead
   of 303 uA, its Vdsat rises by 6 mV and the tail by 4 mV, and the extra
   cascode current lowers the bank node by about 14 mV.

   The trim copy in apc3 now takes the trim code with its outputs crossed.
   At code 16 it carries the same current on each side as before, and toward
   either end it moves its current to the side that the trim offset leaves
   light, which gave back 9 mV (49.6 mV at ss_hot). The slow-path cascodes
   went from 64 to 80 um (32 to 40 um in the half cells), which lowers their
   Vgs by about 14 mV at ss_hot. The series resistors went from l = 2.15 to
   2.34 um (1.77 to 1.93 um in the half cells) to make up for the cascode's
   lower 1/gm in tau, which moves the spacings at a given bank code by less
   than 2%.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss_cold
        - ss_hot
        - ff_cold
        - ff_hot
      * - Levels margin at codes 0, 16 and 31, before (mV)
        - 71.6
        - 48.7
        - 40.5
        - 116.4
        - 94.2
      * - Levels margin at codes 0, 16 and 31, after (mV)
        - 90.7
        - 64.0
        - 55.6
        - 136.5
        - 94.2
      * - Line alone, spacings and bank code, before (ns)
        - 0.916, 0.914 (3)
        - 0.956, 0.954 (2)
        - 0.928, 0.938 (0)
        - 0.976, 0.961 (7)
        - 0.929, 0.925 (5)
      * - Line alone, spacings and bank code, after (ns)
        - 0.922, 0.922 (3)
        - 0.965, 0.966 (2)
        - 0.939, 0.951 (0)
        - 0.916, 0.905 (6)
        - 0.933, 0.929 (5)

   After the change the smallest margin at ss_hot is the TIA's xm1p at the
   peak input (55.6 mV, as at code 16), and apc3's slow pair keeps 58.6 mV.
   At ss_cold, tt and ff_cold apc3's slow pair is still the smallest, and at
   ff_hot the sum-node pfets. The levels rows were run with ``signoff sim
   signoff/levels.toml levels --corner NAME``, and the spacings with
   ``signoff sim signoff/delay_line.toml delay_ac --corner NAME`` on the
   extraction (2026-12-20). The drawn line grew from 198,940 to 200,700 um2
   and from 7,729 to 8,078 fF of wiring capacitance, mostly the trim code
   lines that now reach the second column. DRC, LVS and PEX are clean
   (``signoff run signoff/delay_line.toml``). In the receiver the spacings
   read 0.944 and 0.956 ns at ss_hot with bank code 0, against 0.933 and
   0.943 ns before, and 0.918 and 0.907 ns at ff_cold with code 6, against
   0.915 and 0.904 ns. ss_cold now takes bank code 1 (0.915 and 0.919 ns)
   where it took code 2 (``signoff sim signoff/coife.toml delay_ac --corner
   NAME``). The eye
   at ss_hot is 233.4 mV with a model error of 7.0%, against 227.8 mV and
   7.1% before (``signoff sim signoff/coife.toml eye --corner ss_hot``), and
   the noise at ss_hot is 166.0 nA against 167.0 nA (``signoff sim
   signoff/coife.toml noise --corner ss_hot``).

Trim reach
   The reach is the smallest distance, over the ten mismatch samples, from a
   sample's untrimmed output offset to the nearer of its offsets at trim codes
   0 and 31, in standard deviations of the ten untrimmed offsets. The offset
   testbench printed both end offsets of each sample (``offset_trim0_mv`` and
   ``offset_trim31_mv``; now only with ``COIFE_TRIM_ENDS=1``, as ``make
   offset-record`` sets it), and ``python3 doc/reach.py RUN`` reduces a run
   folder to the table below. Both runs are ``signoff sim
   signoff/coife.toml offset --corner NAME --samples 10`` before and after
   the change above (2026-12-20), with ``--at mbps=800`` or ``--at
   mbps=200`` where one range was run alone. The LSB is a sample's span over
   31 steps.

   .. list-table::
      :header-rows: 1

      * - Corner, range (Mb/s)
        - Sigma before (mV)
        - Shorter side before (mV)
        - Reach before
        - Sigma after (mV)
        - Shorter side after (mV)
        - Reach after
        - Reach after, sigma before
        - LSB after (mV)
      * - tt, 800
        - 14.4
        - 49.7
        - 3.46
        - 20.2
        - 69.1
        - 3.42
        - 4.81
        - 4.6 to 6.0
      * - tt, 200
        - 13.3
        - 57.7
        - 4.33
        - 21.4
        - 56.7
        - 2.65
        - 4.25
        - 3.8 to 5.3
      * - ss_cold, 800
        - 17.0
        - 47.3
        - 2.79
        - 23.2
        - 65.2
        - 2.80
        - 3.84
        - 4.4 to 6.0
      * - ss_cold, 200
        - 16.9
        - 56.7
        - 3.36
        - 25.8
        - 54.5
        - 2.11
        - 3.23
        - 3.7 to 5.7
      * - ss_hot, 800
        - 13.5
        - 46.4
        - 3.44
        - 19.7
        - 61.6
        - 3.12
        - 4.57
        - 4.3 to 5.7
      * - ss_hot, 200
        - 12.4
        - 51.2
        - 4.11
        - 20.4
        - 48.6
        - 2.38
        - 3.91
        - 3.3 to 4.9
      * - ff_cold, 800
        - 14.1
        - 50.2
        - 3.56
        - 19.8
        - 71.0
        - 3.59
        - 5.04
        - 4.7 to 6.0
      * - ff_cold, 200
        - 12.8
        - 60.6
        - 4.72
        - 21.0
        - 59.6
        - 2.85
        - 4.65
        - 4.0 to 5.4
      * - ff_hot, 800
        - 10.4
        - 44.8
        - 4.30
        - 15.2
        - 61.9
        - 4.06
        - 5.94
        - 4.1 to 5.1
      * - ff_hot, 200
        - 9.2
        - 49.8
        - 5.42
        - 15.5
        - 49.3
        - 3.19
        - 5.37
        - 3.3 to 4.3

   The crossed copy in apc3 makes the shorter side 1.3 to 1.4 times longer in
   the 800 Mb/s range, because tap2 no longer subtracts the share of the trim
   offset that reached x2. The 200 Mb/s range, where tap1 runs alone, keeps its span.
   The mismatch draws follow the device order of the merged extraction, which
   the redrawn cells changed, so the two runs hold different samples, and the
   untrimmed sigma of the second draw is about 1.5 times that of the first.
   On the schematic line, whose order did not change, the first three samples
   at ss_cold and 800 Mb/s give the same untrimmed offsets before and after
   (-54.4 and -54.7, 1.6 and 1.2, 5.1 and 5.1 mV) and spans of 106.5, 98.8
   and 112.7 mV before against 151.7, 141.2 and 157.0 mV after (``signoff sim
   signoff/coife.toml offset --corner ss_cold --at mbps=800 --samples 3
   --schematic``). The column "reach after, sigma before" therefore compares
   the two circuits on one spread.

   Against the first draw's sigma the aim of four standard deviations is met
   except at ss_cold in both ranges (3.84 and 3.23) and at ss_hot at 200 Mb/s
   (3.91). Against the second draw's own sigma it is met only at ff_hot at
   800 Mb/s. The trim has 31 steps, so a sample's shorter side is at most
   about 15 LSB, and over the samples of one corner the LSB varies by a factor
   of 1.25 to 1.5, because the untrimmed offset moves the operating point of
   the line and the taps. At ss_cold, with a sigma of 17 mV, four standard
   deviations on the weakest sample need an LSB of about 4.5 mV, and the
   strongest sample then steps by 6 to 7 mV and can keep more than 3 mV after
   trim. The LSB now reaches 6.0 mV at 800 Mb/s and 5.7 mV at 200 Mb/s, and
   the worst sample keeps 2.58 mV after trim (ss_hot, 800 Mb/s). A wider
   reach needs a smaller untrimmed spread or a sixth trim bit.

   The clean-clone CI run of the whole revision (segmented tap DACs, supply
   rejection and this revision's code files, 2026-12-20) gives the reach
   below from ``python3 doc/reach.py`` on its run folder. The tap units and
   tia_ripple moved the draws again. The aim is met only at ff_hot at
   800 Mb/s, and every sample keeps 2.58 mV or less after trim.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Sigma, 800 and 200 Mb/s (mV)
        - Reach, 800 and 200 Mb/s
        - LSB, 800 Mb/s (mV)
        - LSB, 200 Mb/s (mV)
      * - tt
        - 19.1, 20.7
        - 3.67, 2.81
        - 4.7 to 6.0
        - 3.9 to 5.4
      * - ss_cold
        - 21.8, 25.6
        - 3.08, 2.29
        - 4.5 to 6.0
        - 3.9 to 5.8
      * - ss_hot
        - 17.7, 18.7
        - 3.65, 2.64
        - 4.4 to 5.7
        - 3.3 to 4.7
      * - ff_cold
        - 19.3, 21.4
        - 3.71, 2.99
        - 4.8 to 6.0
        - 4.2 to 5.7
      * - ff_hot
        - 14.2, 14.8
        - 4.39, 3.39
        - 4.2 to 5.1
        - 3.3 to 4.4

Tap DACs under mismatch
-----------------------

Binary DACs out of their DNL under mismatch
   The tap_dnl row judged nominal devices only. With mismatch the binary
   DACs read 0.64 to 1.40 LSB over five samples at tt, the worst at the major
   carry, and tap2 of sample 4 had a step against its direction (``signoff
   sim signoff/coife.toml taps --corner tt --samples 5``, binary DACs,
   2026-12-20). Each bit was one multi-finger device of 1.25/0.5 um fingers,
   whose unit has about 6 mV of threshold sigma, and code 31 to 32 moves
   all 63 units of a side. The DACs are now segmented, as "Segmented tap
   DACs" below gives, and the rows tap_dnl_mismatch and tap_monotonic judge
   ten samples at tt and ss_cold.

Table fit stopped on a sampled table
   On tap0 of that sample 4 the fit in ``model/taps.py`` stopped at scipy's
   400 evaluations, so the testbench failed. Scale, degeneration and exponent
   trade against each other along a flat valley, and a sampled table is not
   zero at code 0, which the odd model could not follow. The fit now starts
   from a grid of degeneration, exponent and tail with scale and offset solved
   linearly at each point, carries an offset term, scales its steps by the
   Jacobian and allows 5000 evaluations. On that table
   (``tests/cases/tap0_table_mismatch.txt``) it returns 0.344 LSB at code -15,
   and holding the exponent at 0.5 or 0.8 moves the figure by less than
   0.001 LSB.

Decoder defined twice
   tap and tap_half each held a tap_decode instance, so the netlist that
   signoff writes defined tap_decode in both sections and ngspice warned
   "redefinition of .subckt tap_decode, ignored" in every deck with the taps.
   Each decoder is now placed beside its tap in coife_core and in every
   testbench, so tap, tap_half and tap_decode are three leaf cells.

Segmented tap DACs
   Each side (a and b) of each tap half carries seven equal segments of
   eight units, switched in thermometer code by d5 to d3, and binary units
   of four, two and one for d2 to d0. Every device is made of the same unit
   finger, and every segment and bit is its own device, so that each draws
   its own mismatch and the a and b units of one segment can share a
   centroid. Positive codes move only b units and negative codes only a
   units, so a segment boundary switches 16 units in and 14 out (two
   halves), against 126 units at the binary major carry, which cuts the
   step error sigma to about half. Four thermometer bits would cut it by
   another third but need 15 segments, about 84 more transistors in each
   tap and as many in its decoder, and the taps testbench already takes
   about 2.3 minutes a run against 1.8 for the binary DACs. The rest comes from
   unit area, which adds no device. The kit scales each device's corner threshold shift by its total
   width, and with 5 um fingers even the one-finger bit 0 is wide enough that
   the bits shift nearly alike, so the nominal boundary step at ss_cold fell
   from 0.084 LSB (2.5/1 um) to 0.042 LSB.

   .. list-table::
      :header-rows: 1

      * - Device
        - tap
        - tap_half
      * - Unit finger
        - 5/2 um, 5 uA
        - 5/2 um, 2.5 uA
      * - Segment, bit 2, bit 1, bit 0
        - 8, 4, 2 and 1 fingers
        - 8, 4, 2 and 1 fingers
      * - Reference diode
        - 4 fingers
        - 8 fingers
      * - Steering switches, l = 0.15 um
        - 0.3 um a unit, 0.42 um at least
        - 0.15 um a unit, 0.42 um at least

   The decoder is static CMOS: seven gates form the inverted thermometer
   code, and for each segment and bit a NOR2 with the sign gives the move
   line of each side and an inverter its keep line.

   The first cut used fingers of 2.5/1 um, four times the area of the old
   unit at the same W/L, and met both mismatch rows with 0.460 LSB at
   ss_cold sample 7. The fingers are now 5/2 um, which halves the threshold
   sigma and the systematic boundary step at ss_cold again, at the same W/L
   and so at the same Vdsat. The table gives the largest DNL of the three
   tables in each sample (``signoff sim signoff/coife.toml taps --corner tt
   --samples 10``, and the same with ``--corner ss_cold``, 2026-12-20). No
   segmented table had a step against its direction. The binary DACs were
   run with five samples at tt, and their sample 4 failed the old fit (the
   figure is from the new one).

   .. list-table::
      :header-rows: 1

      * - Sample
        - Binary, tt (LSB)
        - 2.5/1 um, tt (LSB)
        - 2.5/1 um, ss_cold (LSB)
        - 5/2 um, tt (LSB)
        - 5/2 um, ss_cold (LSB)
      * - 1
        - 0.644
        - 0.274
        - 0.383
        - 0.139
        - 0.198
      * - 2
        - 1.051
        - 0.224
        - 0.325
        - 0.115
        - 0.169
      * - 3
        - 0.937
        - 0.250
        - 0.314
        - 0.127
        - 0.160
      * - 4
        - 1.400
        - 0.326
        - 0.428
        - 0.167
        - 0.222
      * - 5
        - 0.809
        - 0.318
        - 0.435
        - 0.162
        - 0.225
      * - 6
        -
        - 0.313
        - 0.416
        - 0.162
        - 0.218
      * - 7
        -
        - 0.344
        - 0.460
        - 0.175
        - 0.238
      * - 8
        -
        - 0.337
        - 0.356
        - 0.172
        - 0.185
      * - 9
        -
        - 0.328
        - 0.434
        - 0.166
        - 0.223
      * - 10
        -
        - 0.276
        - 0.250
        - 0.141
        - 0.128

   Without mismatch the segmented DACs read 0.010 LSB at tt and 0.031 to
   0.042 LSB at the other corners, and the full-scale transconductance rose by
   0.7% at tt and 1.1% at ss_hot (``signoff sim signoff/coife.toml taps``,
   2026-12-20).
   The levels margin at ss_hot is still 55.6 mV at the TIA's xm1p
   (``signoff sim signoff/levels.toml levels --corner ss_hot``). The DAC units
   keep at least 274 mV above Vdsat at ss_hot, and a tap's DC current falls by
   0.4% from code 0 to full scale (``tap_dev_op``, ss_hot). The calibrated eye
   at tt reads 250.2 mV, with the model 4.6% high and the same codes as the
   binary DACs gave (bank 3, taps -2, 63 and -37, trim 16) (``signoff sim
   signoff/coife.toml eye --corner tt``).

   .. list-table::
      :header-rows: 1

      * - Figure
        - Binary, tt
        - Segmented, tt
        - Binary, ss_hot
        - Segmented, ss_hot
      * - tap0 and tap2 full scale (mS)
        - 2.1171
        - 2.1313
        - 1.8177
        - 1.8384
      * - tap1 full scale (mS)
        - 4.2131
        - 4.2457
        - 3.6294
        - 3.6661
      * - Largest DNL (LSB)
        - 0.014
        - 0.010
        - 0.326
        - 0.032

Taps testbench run time
   The segmented DACs and their decoders nearly double the transistors of the
   taps testbench (about 900 against 480), which then took 4.5 minutes at tt. Direct Newton fails at
   almost every code and gmin stepping finds the point, so the testbench now
   skips the direct iteration (``option noopiter``). It takes about 2.3
   minutes a run, and on ten codes its figures matched the earlier run to
   every printed digit.

Sign-off cost
-------------

The clean-clone ``.ci/run`` of the robustness revision took 74.5 minutes and
474 core-minutes on 8 cores. Nearly all of it went into operating points:
the offset testbench solved seven of them a sample, each after a ``reset``
that read the netlist again, the tap table solved 127, and every operating
point fell back to gmin stepping.

Cold dc sweeps in HSPICE mode
   A dc sweep of a code source was the obvious way to step from a solved
   point, but every point of it ran dynamic gmin stepping, even where the
   swept source did not change a single bit (``dc vtrimcode 16 16.4 0.1``,
   scratch copy of an offset sample at tt). In HSPICE compatibility mode
   (``ngbehavior=hsa``) ngspice solves every point of a dc sweep with the
   full operating-point procedure from a cold start, where its default mode
   first iterates from the last point (as ngspice's dc transfer-curve
   analysis is written). The
   testbenches now run in its ``spe`` mode, which reads the kit as ``hsa``
   does, with the same bins and the same mismatch draws: every node voltage
   of an offset sample with mismatch came out identical to the last printed
   digit in both modes. The default mode would also step from the last
   point, but it reads every bin of the kit's models, which takes 50 s more
   a run, and it draws the mismatch samples in another order.

Extracted devices the other way round
   In ``spe`` mode a sweep of the schematic receiver stepped from point to
   point in about ten iterations, but with the extracted line every step
   still failed and fell back to gmin stepping. The merge took each device's
   drain and source from the first finger that Magic wrote, whose sides are
   arbitrary, and 60 of the 420 merged
   devices had their drain on the lower node, among them slow pairs, fast
   pairs and cascodes of all four cells. Turned the way the schematic runs
   them, the same sweep took 10 to 15 iterations a point (scratch copy at
   tt), and the operating point is the same to the printed microvolt.
   ``layout/merge_fingers.py`` now takes each merged device's sides from the
   schematic of the line, by its gate and nets, or from a net that the
   schematic uses only as a drain or only as a source, and puts the source
   of the rest on the supply. Every device of the merged line then has its
   drain on the higher node at tt.

Warm steps that fail at a code flip
   Even so, a step that flips a trim bit fails to converge from the last
   point more often than not: a sweep of all 32 trim codes fell back to gmin
   stepping at 2 steps at tt and at 16 of 31 at ss_cold (sample 2, 200
   Mb/s), where each failure costs its 50 to 200 iterations and a gmin
   stepping on top. Making the new bits before breaking the old ones, by
   half-code points that hold the OR of both codes, failed 23 times. The
   sweep cost 151 CPU seconds a sample at ss_cold. A cold operating point
   costs 380 to 510 iterations there, so the offset testbench keeps a
   search in one pipe session and solves only the codes that the search
   asks for, each cold. The trim code is now the value of one
   testbench source (``vtrimcode``), whose bits are B-sources, so a step is
   an ``alter`` with no ``reset``, and the netlist is read once. The
   operating points run KLU, which halves the time of an iteration, and
   skip the direct iteration, which never converged from a cold start. A
   sample at ss_cold takes 22 to 37 CPU seconds (``signoff sim
   signoff/coife.toml offset --corner ss_cold --at mbps=200``, ten samples,
   2026-12-20), and its figures are those of the sweep to every printed
   digit.

Eye transient cost
   The PRBS7 transient of the eye testbench took 276 s of CPU at tt, half of
   the whole run. Every step sat at the 25 ps limit, none was rejected, and
   the load and the SPARSE factorization made up 59% and 17% of the time.
   The transient now runs KLU, saves only the output and x0, and steps at
   most 50 ps at 800 Mb/s, half the 100 ps edge. It takes 136 s against
   290 s for the old deck run beside it. At 200 Mb/s the step stays at
   100 ps, because a 200 ps limit moves the eye by 0.8 mV, and KLU alone
   takes the transient from 195 to 178 s. The eye and the model error keep
   every printed digit at tt and ff_hot, and the main cursor moves by 0.03
   and 0.10 mV, under one step of its 31 ps sampling grid (0.2 to 0.7 mV).
   A 40 ps step at 200 Mb/s aborts with "Timestep too small" at 275 ns, so
   that range must not be stepped finer without a look at the log
   (``signoff sim signoff/coife.toml eye --corner tt`` and ``--corner
   ff_hot``, the same for ``eye_200``, 2026-12-20).

FIR latency held at zero
   The FIR comparison fits the latency of the tap and output stages from 0
   to 3 ns, but its best fit at tt lies at -39 ps, because the line's real
   spacings differ from the nominal 0.94 ns of the ideal FIR. The fit
   stopped at 0 ps, the figure read 3.10% where a free alignment reads
   1.95%, and it moved by 0.05 points with a 1 ps change of output timing.
   The search now starts at -0.5 ns, and the eye at tt reads 1.94%.

Tap table
   An ac analysis solves its operating point from a cold start, whatever
   came before it, so a table of one ac point a code cannot step from a
   solved point. Nodesets from a solved point of the table's own circuit cut
   the iterations of a code from 111 to 24, but each iteration then took 12
   times as long (ngspice scans the matrix row of every nodeset at each
   load), ten codes took 18.9 s against 11.5 s without them, and KLU refuses
   nodesets ("out of memory"). KLU and no direct iteration, which ngspice
   takes only as netlist options (as a ``.control`` option KLU was ignored),
   took a run from 104 to 92 CPU seconds at tt. One decoder for the three
   taps (below) took it to 48 s.

One decoder for the three taps
   The table's circuit gave each tap its own decoder, as coife_core does:
   486 of its 944 devices. The three taps step through the same code, and a
   decoder's outputs load only gates and sit at the rails, so one decoder
   now drives all three. Twelve codes took the same 1340 iterations, in 5.3
   against 9.4 CPU seconds (scratch copy at tt). Every nominal figure at tt
   and ss_cold stayed to the printed digit, except that tap0 and tap2, whose
   tables are now equal to the last digit, tie for the largest DNL, and the
   tie takes the lower tap. Under mismatch the circuit draws its samples in
   another order, so each sample is another sample of the same spread: at tt
   the first two samples read 0.1519 and 0.1721 LSB against 0.1392 and
   0.1152 LSB before (``signoff sim signoff/coife.toml taps --corner tt
   --samples 2``, 2026-12-20).

Trim search from the mid code
   The trim search measured both end codes first, to learn the sense of the
   trim, and took five or six operating points a sample. The end offsets
   serve only the trim's reach in ``make offset-record``, which now asks for
   them (``COIFE_TRIM_ENDS=1``). The search starts at the mid code, which
   the untrimmed offset needs anyway, steps by an assumed 4.5 mV a code, and
   then goes along the straight line through measured codes until two
   neighbours straddle zero: two to four operating points. The first four
   samples at ss_cold and 200 Mb/s took 3, 2, 3 and 3 points and 15.7 to
   19.3 CPU seconds against 25.7 to 27.9, with the same trim codes and
   offsets to the printed digit (``signoff sim signoff/coife.toml offset
   --corner ss_cold --at mbps=200 --samples 4``, 2026-12-20).

Levels by dc sweeps of the inputs
   The levels testbench solved 24 cold operating points a corner: both
   ranges, three trim codes and four input states. The input currents carry
   no logic, so each trim code now solves one cold point and steps the
   inputs from it in a dc sweep, and the margins come from each device's
   saved vds, vdsat and id at the four points of the six that are input
   states. A run at tt took 53 CPU seconds, against 184 s in the clean-clone
   run of dc75c2d. The smallest margin at tt is 90.4324 mV as before; points
   reached by a step differ from their cold solutions by up to 0.48 mV
   (137.909 against 138.392 mV), within the 1 mV that ngspice's relative
   tolerance allows a node near 1 V (``signoff sim signoff/levels.toml
   levels --corner tt``, 2026-12-20).

Eye calibration in one session
   The eye calibration read the receiver five times at 800 Mb/s, for the
   delay table, three block responses and the trim, and four times at 200
   Mb/s, at about 6.5 CPU seconds a reading, and measured the whole tap
   table to pick two codes. The tap codes and the range are now fixture
   sources, which the delay table, the responses and the trim step by
   ``alter`` in one ngspice session, and the tap codes come by bisection in
   a session of the table's circuit: 14 ac points at 800 Mb/s and 9 at 200
   Mb/s, where the table took 127. Every printed figure of eye and eye_200
   at tt stayed to the digit, and they took 221 and 279 CPU seconds against
   390 and 446 s in the clean-clone run of dc75c2d (``signoff sim
   signoff/coife.toml eye --corner tt``, the same for eye_200, 2026-12-20).
   psrr, delay_ac, tia_ac, startup and power at tt and noise at ss_hot read
   the same as in that run with the code sources.

Logic flow on one core
   ctrl_flow ran the OpenROAD flow with as many threads as the machine has
   cores. On one core it took the same 3.9 minutes and gave the same slacks
   and counts, in 240 CPU seconds against 515 (``NUM_CORES=1 signoff sim
   signoff/coife.toml ctrl_flow``, 2026-12-20), and signoff runs the other
   testbenches beside it, so it now runs on one core.

A tap table from a dc sweep, tried and dropped
   With one decoder, a dc sweep of the code steps from the last point: the
   code was a testbench source whose bits were B-sources, and its sweep sat
   inside a sweep of two input levels, 2 mV apart at each tap's differential
   input. A gain from the two points agreed with the 10 MHz ac gain to 2e-5
   of full scale, where the pair's own curvature over 2 mV accounts for
   1e-5, and the DNL of each tap to 0.0003 LSB at tt, on two tt samples and
   on an ss_cold sample. In counting order the sweep took 18348 iterations
   on the first tt sample, because every other step flips several decoder
   inputs; with the magnitudes in reflected Gray order, one input bit a
   step, it took 9825, and with the input source written two lines earlier
   in the fixture 19798, so such counts carry a factor of two of chance. The
   testbench took 31, 54 and 26 CPU seconds at tt and its first two samples,
   against 46, 77 and 69 with one cold ac point a code. But where a step
   failed and the sweep fell back to a cold operating point, that point
   failed too at ss_hot, at ff_cold and on the first tt sample, and ngspice
   took a transient run for it (next paragraph). A batch sweep cannot solve
   one point again, so the table went back to one cold ac point a code, now
   in a pipe session (``signoff sim signoff/coife.toml taps --corner
   tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 2``, 2026-12-21).

Operating points that depend on what came before
   At ff_cold dynamic gmin stepping fails on every operating point of the
   receiver, and ngspice goes on to true gmin stepping, which mostly
   converges. On the 30-sample offset record, 7 of the operating points at
   ff_cold (samples 16 and 29, both ranges) failed true gmin and source
   stepping as well, and ngspice took the end of a transient run for the
   operating point, which no testbench noticed. Sample 29 at 800 Mb/s read
   37.14 mV at the mid code, where the point converged with 200 iterations a
   gmin step reads 35.515 mV, and the earlier search, which solved codes 31
   and 0 first, had read 35.52 mV from its own transient run. Every point
   starts cold, yet whether it converges depends on what the process solved
   before: sample 16 at code 24 failed after the search's earlier codes and
   converged as the first point of a fresh process (8.086 mV, against 8.853
   mV from the transient run), while sample 29 at the mid code failed as the
   first point of a fresh process and converged there with 200 iterations a
   gmin step. 200 iterations a gmin step for every point took the 60 ff_cold
   runs of the record from 74 to 109 core-minutes and still left two points
   to transient runs (``COIFE_TRIM_ENDS=1 signoff sim signoff/coife.toml
   offset --corner ff_cold --samples 30``, scratch copies of single points,
   2026-12-21). In the tap table's circuit code 63 failed in the same way at
   ff_cold and on the first samples at tt and ss_hot, in the session and as
   the first point of a fresh process, and converged with 200 iterations a
   gmin step. Every testbench now fails on the line in which ngspice falls
   back to a transient run (``model/spice.py``), and the offset testbench,
   the tap table and the eye calibration solve such a point again in a
   fresh ngspice process, first as it was and then with 200 iterations a
   gmin step, and fail if neither converges. The offset and taps testbenches
   print how many fresh processes they took (``ngspice_restarts``). The
   fallback had not shown in the clean-clone run of dc75c2d, whose logs hold
   no transient operating point.

Device bypass and fewer harmonics, measured and not adopted
   ngspice's device bypass, which reuses a device's currents while its
   voltages stay within tolerance, took the 800 Mb/s eye transient at tt
   from 149 to 121 CPU seconds, but moved the eye from 257.592 to 257.879 mV
   and the main cursor by -0.29 mV (scratch copy of ``eye_800.sp``,
   2026-12-21), where the methods kept above hold both to the printed
   0.001 mV at tt, so it is not used. The
   block responses run to 10 GHz; cut at 5 GHz the model's eye moves by
   0.0003 mV at most at tt and ff_cold in both ranges (the saved responses
   of ``eye`` and ``eye_200``, 2026-12-21), which would save about half of
   their ac points, but it was measured too late for this revision's run
   and is not adopted.

Cost of the sign-off run
   The table gives the CPU time of each testbench and planted fault from the
   clean-clone ``.ci/run`` of revision 1903eca (``time bash .ci/run`` and
   ``python3 doc/cost.py`` on its three run folders, 2026-12-21), beside the
   runs of revisions 0eeeaed and 9128806. The whole run took 205
   core-minutes (198.2 user, 6.7 system) and 35.6 minutes on 8 cores,
   against 236 and 38.2 for 9128806 and 474 and 74.5 for 0eeeaed; the
   remaining 5 core-minutes went into the Python environment, the unit
   tests, the layout and its extraction, DRC and LVS. Both the 180
   core-minutes and the 25 minutes aimed at are still missed. A clean-clone
   run of dc75c2d, with the same figures as 9128806, took 284 core-minutes,
   so the totals of two runs of one revision differ by a fifth on this
   machine. Part of that is load: among the run's eight testbenches at once
   a testbench takes more CPU time than alone (the taps testbench at tt: 68
   CPU seconds in this run and 77 in the run of d61f79c, against 48 alone;
   the eye 234 and 273 against 221),
   and eight offset samples at tt took 206, 190 and 175 CPU seconds with 8,
   4 and 2 at once, in 65, 81 and 105 seconds (``signoff sim
   signoff/coife.toml offset --corner tt --at mbps=800 --samples 8 -j N``,
   2026-12-21). The run's clean-clone predecessor of this revision,
   d61f79c, failed in the line's own testbench, whose code drivers had not
   followed the fixture's, and took 207 core-minutes and 32.7 minutes.

   .. list-table::
      :header-rows: 1

      * - Testbench or fault
        - Runs
        - Core-minutes, 0eeeaed
        - 9128806
        - 1903eca
      * - taps
        - 25
        - 84
        - 51.5
        - 48.3
      * - offset
        - 100
        - 151
        - 50.3
        - 38.7
      * - eye_200
        - 5
        - 61
        - 36.7
        - 33.5
      * - eye
        - 5
        - 79
        - 33.3
        - 21.6
      * - levels (``signoff/levels.toml``)
        - 5
        -
        - 15.2
        - 8.9
      * - loops
        - 5
        - 24
        - 11.1
        - 11.8
      * - ctrl_flow
        - 1
        -
        - 6.5
        - 4.7
      * - delay_ac, receiver and line alone
        - 10
        -
        - 7.7
        - 10.6
      * - startup, psrr, tia_ac, power, noise, ctrl_bench
        - 18
        -
        - 9.5
        - 10.7
      * - the rest of 0eeeaed's testbenches together
        -
        - about 35
        -
        -
      * - faults (tap unit, supply filter, range switch, logic)
        - 16
        - about 40
        - 10.0
        - 11.0
      * - all testbenches and faults
        - 190
        -
        - 231.8
        - 200.0

   The taps and offset testbenches remain bound by one cold operating point
   a code, the eye testbenches by their PRBS7 transients (about 150 and 200
   CPU seconds at tt alone), and every receiver testbench by reading the
   receiver, about 6.5 CPU seconds and 1.2 GB a process, where the kit's
   models alone read in 0.3 s and 20 MB. With the 1.6 Gb/s mode's eyes and trims (about 30
   core-minutes) and the drawn blocks' checks (about 30) that the plan adds,
   the run would take about 265 core-minutes against the 240 budgeted.

Figures before and after
   None of these methods may move a figure by more than its own noise. The
   table compares the clean-clone runs of revisions 0eeeaed, 9128806 and
   1903eca at tt, to the digits that the earlier run's tables printed. Before the
   change of instance order, the offset testbench gave the same ten samples
   at tt and 800 Mb/s to every printed digit with the old and the new
   method (0.1511 to 2.4106 mV after trim, -48.053 to 18.408 mV before,
   ``signoff sim signoff/coife.toml offset --corner tt --at mbps=800``).

   .. list-table::
      :header-rows: 1

      * - Figure at tt
        - 0eeeaed
        - 9128806
        - 1903eca
      * - Transimpedance, 800 Mb/s range (dBohm)
        - 66.05
        - 66.05
        - 66.05
      * - Phase margins, TIA halves and other loops (deg)
        - 88.1, 73.3
        - 88.1, 73.3
        - 88.1, 73.3
      * - Supply to output, following and quiet cathode (dB)
        - -12.95, 16.47
        - -12.95, 16.47
        - -12.95, 16.47
      * - Tap spacings in the receiver (ns)
        - 0.925, 0.925
        - 0.925, 0.925
        - 0.925, 0.925
      * - Tap DNL, nominal (LSB)
        - 0.010
        - 0.010
        - 0.010
      * - Supply power, both ranges (mW)
        - 23.20, 23.26
        - 23.20, 23.26
        - 23.20, 23.26
      * - Eye at 800 and 200 Mb/s (mV)
        - 257.6, 315.3
        - 257.6, 315.3
        - 257.6, 315.3
      * - Model eye error (%)
        - 3.0
        - 3.0
        - 3.0
      * - FIR comparison (%)
        - 3.1
        - 1.9, after the latency fix above
        - 1.9
      * - Levels margin (mV)
        - 90.4
        - 90.4
        - 90.4
      * - Noise at ss_hot (nA)
        - 165.7
        - 165.7
        - 165.7

   At ff_cold the eye reads 245.8 mV against 246.6 mV with the same codes,
   which the runs at tt and ff_hot with the old and new transient step do
   not explain, and which was not traced further.

Units merged into one device
   ``layout/merge_fingers.py`` merged every group of extracted fingers that
   share gate, drain, source and size, so the separately drawn units of each
   trim bit and of the trim's diode came out as one multi-finger device. In
   the receiver's simulations each such group then drew one mismatch value
   and was binned by its total width, where the schematic draws and bins
   every unit on its own. Fingers of a size that the schematic draws only as
   one-finger devices now stay devices of their own, which takes the merged
   line from 420 to 525 devices. The spacing at tt is unchanged (0.9247 and
   0.9251 ns, ``signoff sim signoff/coife.toml delay_ac --corner tt``). The
   extracted line draws its samples in a new order, so the offset samples
   changed again (ten samples at ss_cold and 200 Mb/s: -51.2 to 47.7 mV
   before trim, 2.50 mV at most after it, ``signoff sim signoff/coife.toml
   offset --corner ss_cold --at mbps=200``, 2026-12-20).

Trim reach on fresh samples
---------------------------

A run beyond CI's ten samples (``signoff sim signoff/coife.toml offset
--corner ss_cold --at mbps=200 --samples 30``, revision 0eeeaed) read an
untrimmed sigma of 32.5 mV, and two of the twenty further samples kept
16.45 and 7.81 mV after trim at code 31. The trim spans about 125 mV with an
LSB of 3.3 to 6.0 mV at the output. ``make offset-record`` now runs the
offset testbench over 30 samples at every corner and range, and
``doc/records.rst`` gives its table. The aim is every sample at 3 mV or less,
a reach of 4.5 standard deviations of the record's untrimmed offset, and 2 mV
on the worst sample.

Reach of a 5-bit trim
   A sample's shorter side is at most about 15.5 steps, and the step must
   stay under about 6 mV on the strongest sample for a residual of 3 mV. The
   LSB varies by 1.3 to 1.5 times over the samples of one corner, so the
   weakest sample reaches about 15.5 x 4 mV, or 62 mV, and 4.5 standard
   deviations need an untrimmed sigma of about 14 mV, against 15 to 32 mV
   over 30 samples. The spread grows through the line (6.9 mV at x0 and
   26.5 mV at the sum node at tt, "Trim reach after pa" above), so halving
   it takes about four times the device area of the line's pairs and the
   TIA halves, with the spacing, noise and power that follow.

Three attempts
   The trim was tried three ways with 30 samples at ss_cold, the two wider
   trims on the schematic line (``signoff sim signoff/coife.toml offset
   --corner ss_cold --samples 30 --schematic``, ``signoff sim
   signoff/levels.toml levels --corner C``, 2026-12-20).

   .. list-table::
      :header-rows: 1

      * - Trim
        - Reach at ss_cold, 200 Mb/s (sigma)
        - Worst after trim (mV)
        - Smallest levels margin (mV)
      * - 5-bit mirror under apc1, crossed copy in apc3 (built, extracted
          line, ``make offset-record``)
        - 1.63
        - 19.08, two samples out of range
        - 58.1 at ss_hot
      * - 7-bit mirror under apc1, units of I_u/16
        - 5.08 (15 samples)
        - 1.54
        - 29.4 at ss_hot, apc1's slow pair at code 127
      * - 7-bit steering between the sum nodes, units of I_u/7
        - 2.96
        - 0.83
        - 52.9 at ss_cold, the follower sinks

   A wider mirror under apc1 moves up to 160 uA a side through the slow
   pairs, which leaves 29.4 mV at the end codes and 52.1 mV even at the mid
   code. Steering at the sum node keeps the line out of it, but the
   follower sinks take the end codes' output offset and keep 50 mV only up
   to units of I_u/7, which reaches no further than the mirror. The sum
   node trim also leaves the first cell without the offset mirror that the
   specification places under its slow-path cascode, and it is not adopted.
   The levels testbench has no mismatch, so at an end code the whole trim
   range stands at the output. The margin is judged there all the same,
   because the trim current flows through the same devices whatever offset
   it cancels.

   The built 5-bit mirror stays. On the record (``doc/records.rst``, with
   its ff_cold rows from a rerun) 295 of the 299 samples whose operating
   points converge trim to 3 mV or less; sample 29 at ff_cold and 200 Mb/s
   has no converged operating point at the mid code. The other four lie beyond the trim's
   range in the 200 Mb/s range and stop at code 0 (62.0 to 86.1 mV before
   trim, 3.81 to 19.08 mV after), the reach is 1.6 to 3.1 standard
   deviations, and the worst residual inside the range is 2.72 mV
   (``doc/records.rst``). The shortfall stands in ``signoff/pending`` as
   ``trim_reach``.
