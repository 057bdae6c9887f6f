Design review of the plan
=========================

The plan was broken by working concrete cases through it before any circuit
was drawn. Each finding below gives the failing case, its severity, the fix
that the design carries and the testbench or test that shows it. Findings R14
to R16 came from a second reading of the plan and the specification. R17 to
R21 came from a reading of the change that added the post-amplifier pa and the
filtered dummy reference, after the first whole-receiver noise run had read
286.6 nA at ss_hot. R22 to R29 came from runs of the finished receiver outside
its sign-off conditions and from a reading of the plan beyond the
specification. R34 to R36 came from a reading of the robust receiver's
netlists and runs beyond CI's ten samples.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A constant-gm bias holds gm R but not I R. Between -20 C and 85 C a load
       drop grows by 1.4 to 1.6 times, so V_CM falls to about 1.06 V at ss_hot
       and the cell tails lose their headroom.
     - high
     - A V/R reference sets every load current to V_D/R_load with
       V_D = 0.185 VDD, so every drop is 0.30 V at 1.62 V.
     - ``levels`` (min_margin_mv at every corner and range), ``eye`` at ss_hot
   * - R2
     - A dark-offset run with 20 uA on the dummy input only puts 40 mV (800
       Mb/s) or 159 mV (200 Mb/s) at the tia, beyond any trim.
     - high
     - The dummy current equals the mean photocurrent, so a dark input is 0 A
       on both inputs. Data testbenches keep the mean on inn.
     - ``offset`` (both inputs at 0 A)
   * - R3
     - The noise budget left out the delay cells, which add 205 to 230 nA at
       ss_hot.
     - high
     - apc1 and apc2 run at R_c of about 400 ohm, apc3, apc4, tap0 and tap2 are
       half scale, and the budget is 170 nA for the whole receiver.
     - ``noise`` (also prints the noise referred from x1 and the sum node)
   * - R4
     - In a configuration of kind models the extracted tap-spacing row would
       pass on the schematic, and nothing would gate DRC or LVS.
     - high
     - The drawn delay line has its own configuration of kind analog with
       tap_spacing at the five corners, and the receiver configuration
       simulates its extraction.
     - ``signoff/delay_line.toml`` (DRC, LVS, tap_spacing)
   * - R5
     - Each cell's output pole adds about 53 ps to a spacing, so ss_hot reads
       about 1.0 ns once extracted.
     - medium
     - Spacing = 4 tau + 2 tau_p, with the bank range set on that sum.
     - ``delay_ac`` at ss_hot
   * - R6
     - Bank pfets with the gate on the bank node sit near threshold at
       ss_cold, so their on capacitance moves with the corner.
     - high
     - Well and source-drain on the node, gate on the code bit: VDD gives
       accumulation, the tail node gives the depletion minimum. L is 0.5 um or
       less.
     - ``delay_ac``, bank codes 0 and 7
   * - R7
     - With Rf of 10.6 kohm and a pair sized for noise, the 200 Mb/s range
       reaches only 106 MHz at ss_hot.
     - medium
     - The pair is sized for Cf + Cin/(1 + A) of 95 fF or less at ss_hot.
     - ``tia_ac`` at ss_hot
   * - R8
     - 40 uApp in the 200 Mb/s range gives 318 mVpp at a tia output and
       overdrives apc1 and the sum node.
     - medium
     - The 200 Mb/s range takes inputs up to 10 uApp, and tap1 has its own
       code there (tap1_200).
     - ``eye_200`` (own row, 50 mV or more at every corner)
   * - R9
     - The untrimmed output sigma is 20 to 25 mV against a trim of +-40 mV, so
       one seed in ten rails with high probability.
     - high
     - Pairs and loads are sized from the kit's mismatch coefficients, the trim
       spans +-55 mV and is a mirror of the V/R reference.
     - ``offset`` (prints trim_code, so 0 or 31 shows a range miss)
   * - R10
     - With V(15) = -3.05 mV and V(16) = +0.05 mV a search that keeps the
       better of its last two codes keeps 15.
     - medium
     - The search steps to the sign change and keeps the better of the two
       codes on either side of it.
     - ``tests/test_trim.py``
   * - R11
     - Eight spacings printed under the judged name fail at every corner.
     - medium
     - Per-code delays are printed as delay_codeN_ns and delay12_codeN_ns,
       and spacing_ns only at the chosen code.
     - ``delay_ac``
   * - R12
     - A sum node set by a current difference moves 76 mV for a 5% current
       error, and the output common mode falls to 0.16 V.
     - medium
     - A loop holds the sum node at VDD - V_D, and the follower runs at low
       density.
     - ``levels``, ``loops`` (cm_pm_deg)
   * - R13
     - One tail per tap pair puts its DC through Rs and starves the DAC at
       ss_hot.
     - medium
     - Split tail sources with Rs between the sources.
     - ``levels``
   * - R14
     - With tau = C/gm and the plan's bank of 175 to 255 ps at tt, ss_hot
       gives a shortest spacing of about 1.03 ns and ff_cold a longest of
       about 0.87 ns, so no code meets 0.94 ns within 5% at either corner.
     - high
     - The bank spans about 155 to 280 ps at tt, decoded to seven graded
       units so that each step moves the spacing by less than 8%.
     - ``delay_ac`` at every corner
   * - R15
     - If trimmed_mv is signed, a sample left at -20 mV passes a row that has
       only a maximum. If both offsets are magnitudes, the sigma row reads
       low. model_error_pct has the same gap.
     - medium
     - trimmed_mv is a magnitude and untrimmed_mv is signed. model_error_pct
       is the magnitude of the difference over the transistor eye.
     - ``model/offset.py``, ``tests/test_trim.py``, ``model/calibrate.py``
   * - R16
     - The line has two spacings (x0 to x1 through full cells, x1 to x2 through
       half cells) with one bank code, and wiring does not halve with the
       cells. One figure for x0 to x1 hides a second spacing out of limits.
     - medium
     - Both spacings are measured at every code, the code with the smaller
       worst error is chosen, and both are printed as spacing_ns.
     - ``delay_ac``, ``tests/test_bank.py``
   * - R17
     - The post-tap stages make their noise after pa's gain. If the tap codes
       are halved to keep the eye, both pairs of a tap still conduct, so the
       post-tap share stays at 89 to 109 nA and the total near 190 nA.
     - high
     - The tap gain is set by the sum-node load, not by the code. The loads
       were halved, and the per-block table of ``noise_dev`` gives the
       post-tap stages 50 nA at ss_hot.
     - ``noise`` (with the figures referred from x0), ``noise_dev``
   * - R18
     - Once the dummy output is filtered, noise common to both halves (the V_R
       line from the cm loop, the I_u chain and the load-source gate line)
       no longer cancels, 100 to 140 nA at the input.
     - high
     - The signal half takes V_R, its tail gate and its load-source gate
       through RC filters of about 90 kHz, outside the cm loop. ``noise_dev``
       lists bias and loop devices, which give 5.6 nA together.
     - ``noise``, ``noise_dev``, ``loops`` (cm_pm_deg)
   * - R19
     - The trim enters after pa and reaches the output through tap1 and tap2
       only, so a smaller tap gain halves its reach while the untrimmed spread
       grows.
     - high
     - The trim unit is I_u/10 (LSB 3.0 to 4.3 mV). The reach is 3.3 to 6.5
       sigma of the untrimmed spread with pa in, under 4 sigma in the
       800 Mb/s range at four corners; the design notes give the analysis.
     - ``offset`` at every corner and range (trim_code)
   * - R20
     - Twice the swing at x0 takes apc1's slow pair to about 20 mV above
       Vdsat at ss_hot on a run of ones, which the operating-point row does
       not see.
     - high
     - The cascodes are twice as wide, and ``levels`` also runs at the peak
       and trough input currents of both ranges.
     - ``levels``
   * - R21
     - A pa with PMOS sources would set its output level by a current
       difference with no loop, 45 mV high for 5% errors.
     - medium
     - pa has plain resistor loads carrying its whole current, so its output
       sits at VDD - V_D through the V/R reference.
     - ``levels``, ``benches/blocks/pa_dev_ac.sp``
   * - R22
     - Above the nominal input the transistor eye compresses (0.75 to 0.94
       of linear at 80 uApp, and the TIA clips on the bright side at ss_hot
       at 120 uApp), while records scaled the linear model's eye to 100 uApp.
     - medium
     - The input range of each mode comes from transistor eyes at its ends,
       with the levels margin at the largest input. Model eyes are scaled
       only up to the nominal input.
     - ``make records`` (eye_range_800, eye_range_200, levels_input),
       ``model.sweep``
   * - R23
     - tap_dnl had no mismatch samples. Five samples each at tt and ss_cold
       read 0.64 to 1.86 LSB at the major carry, with one negative step, and
       the table fit failed on two of ten sampled tables.
     - high
     - The DACs are segmented: seven thermometer segments for the top three
       bits and three binary bits below, of equal 5/2 um unit fingers, with
       the a and b units of each segment alike. The table fit starts from a
       grid and carries an offset term, so a sampled table fits.
     - ``taps`` (tap_dnl_mismatch and tap_monotonic over 10 samples at tt
       and ss_cold), ``tests/test_taps.py``
   * - R24
     - At trim codes 0 and 31 apc3's slow pair kept 40.5 and 41.6 mV at
       ss_hot against the 50 mV row, because the trim offset passes on to
       apc3.
     - high
     - The trim copy in apc3 takes the trim code with its outputs crossed,
       which keeps the trim offset off x2, and the slow-path cascodes of
       every cell are wider, with longer series resistors that keep the
       spacings.
     - ``levels`` (trim codes 16, 0 and 31), ``offset`` under ``make
       offset-record`` (offset_trim0_mv, offset_trim31_mv)
   * - R25
     - Offset, noise, power and levels ran with the tt codes at every corner.
       With its own codes ss_hot reads 171.5 nA against 167.0 nA.
     - medium
     - One generated code file a corner (``make codes``). Every testbench
       takes its corner's file, and a corner without one fails. The eye
       testbenches print the drift of their fresh codes from the file.
     - ``code_drift``, ``code_drift_200``, ``tests/test_codes.py``
   * - R26
     - A pad beside the photodiode adds capacitance at inp. At ss_hot 400 fF
       gives 217.0 nA and 105.6 MHz, both rows missed.
     - medium
     - The datasheet gives the largest capacitance at inp with which the
       rows hold. The drawn TIA keeps its own input wiring at 20 fF or less.
     - ``make records`` (noise_cpd, tia_ac_cpd and eye_cpd at 300 and
       400 fF)
   * - R27
     - The differential output followed the supply at -0.7 dB at 100 MHz and
       +15.6 dB at 500 MHz (tt), because the signal half and its filtered
       reference into pa follow the supply differently.
     - high
     - The TIA's cascodes sit on their sources in their own p-wells, the
       range-switch gates are filtered to vdd, a capacitor from vdd cancels
       each tail's ripple current, the supply-following nodes are drawn over
       vdd, and code_buf puts the line's bank and trim bits on vdd.
     - ``psrr`` (supply_rejection at every corner and range)
   * - R28
     - 1 uA between the dummy current and the mean photocurrent moves the
       output by 6.4 mV at 800 Mb/s and 30.5 mV at 200 Mb/s, which no
       document limited.
     - medium
     - The datasheet gives the DC-restore accuracy that the 3 mV limit
       leaves after the trimmed residual in each range.
     - ``make records`` (dc_restore)
   * - R29
     - inp sits at V_R, which follows the supply, so with a quiet cathode
       supply ripple drives current through the photodiode's 200 fF (-12 dB
       at 100 MHz).
     - high
     - The datasheet requires the cathode's bias to be AC-referenced to the
       supply. The row is judged so, and the quiet-cathode case is reported.
     - ``psrr`` (psrr_db, psrr_quiet_db)
   * - R34
     - At ss_cold and 200 Mb/s, 30 samples read an untrimmed sigma of
       32.5 mV, and two of the twenty samples beyond CI's ten kept 16.45 and
       7.81 mV after trim at code 31, against a trim of about +-65 mV.
     - high
     - A 30-sample offset record at every corner and range. Two wider trims
       were tried and dropped for the levels margin at their end codes or
       for leaving the first cell (design notes, "Trim reach on fresh
       samples"). The 5-bit mirror stays. On the record 4 of 300 samples,
       all at 200 Mb/s, lie beyond its range, and the reach of 4.5 sigma
       stays open as ``trim_reach``.
     - ``make offset-record``, ``doc/records.rst``
   * - R35
     - The clean-clone ``.ci/run`` took 474 core-minutes and 74.5 minutes on
       8 cores, where CI stops at 120 minutes and may have 2 cores.
     - high
     - ngspice's spe mode lets a dc sweep step from its last point, the
       extracted devices run the way round the schematic runs them, code
       steps are source alters without a reset, operating points run KLU
       with no direct iteration, the trim search starts at the mid code and
       solves two to four codes, one decoder drives the tap table's three
       taps, levels steps its inputs in dc sweeps, the eye calibration reads the receiver once and bisects for
       its tap codes, the logic flow runs on one core, and the 800 Mb/s eye
       transient steps at most 50 ps.
     - CI core time in the README, ``doc/cost.py`` on the run folders
   * - R36
     - tia_ripple and code_buf sat last in coife_core so that the other
       blocks kept the mismatch draws that the trim had been sized on, which
       hid the samples that R34 shows.
     - medium
     - Instances are placed as the circuit reads, and every row is judged on
       the draws that result.
     - ``offset`` and ``make offset-record`` on the resulting draws
   * - R37
     - A bank code or trim found at -20 C and held at 85 C, or the reverse,
       fails the spacing and trimmed offset limits.
     - medium
     - The datasheet has both found again when the die's temperature moves.
     - Datasheet text; no testbench
