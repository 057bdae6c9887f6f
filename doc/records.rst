Long records
============

These records take longer than CI allows and are made by ``make records``. The
figures below are from the runs of 2026-12-20 named with each table, on the
schematic blocks with the extracted delay line.

Eye and bit error ratio against input amplitude
-----------------------------------------------

``signoff sim benches/records.toml eye_sweep`` calibrates the receiver at its
corner in both ranges, takes the model's eye at the nominal amplitude (40 uApp
at 800 Mb/s, 10 uApp at 200 Mb/s) and scales it to each amplitude. The codes
stay those of the nominal amplitude, as they would in the receiver. The noise
is the differential output noise from ``.noise`` over 1 MHz to 10 GHz at the
calibrated codes. The bit error ratio assumes Gaussian noise on both rails at
their worst, each half the eye away from a slicer at zero, so it is an
estimate from a small-signal analysis and not a measured ratio. ngspice has no
periodic noise analysis, and its devices make no noise in a transient.

The model is linear, so its eye grows in proportion to the amplitude, and the
sweep stops at each range's nominal input. Above it the transistor eye
compresses ("Input range on transistors" below). The tables come from the
run before this revision's tap DACs, supply-rejection change and redrawn
line, and were not run again. Their rows above the nominal input are
removed, because the model's figures do not stand there.

.. list-table:: 800 Mb/s (``eye_sweep``, tt and ss_hot)
   :header-rows: 1

   * - Amplitude (uApp)
     - Eye at tt (mV)
     - Eye at ss_hot (mV)
     - Estimated bit error ratio, both corners
   * - 10
     - 65.3
     - 61.0
     - below 1e-59
   * - 20
     - 130.7
     - 122.0
     - below 1e-232
   * - 40
     - 261.3
     - 244.0
     - below 1e-300

.. list-table:: 200 Mb/s, tap1 only (``eye_sweep``, tt and ss_hot)
   :header-rows: 1

   * - Amplitude (uApp)
     - Eye at tt (mV)
     - Eye at ss_hot (mV)
     - Estimated bit error ratio, both corners
   * - 2.5
     - 73.6
     - 71.2
     - below 1e-110
   * - 5
     - 147.2
     - 142.4
     - below 1e-300

The output noise is 1.83 mV rms at tt and 1.87 mV at ss_hot in the 800 Mb/s
range, and 1.63 and 1.59 mV in the 200 Mb/s range with tap1_200 at its
calibrated code (53 at tt, 50 at ss_hot). The amplitude at which the estimate
reaches 1e-12 is 3.9 uApp at tt and 4.3 uApp at ss_hot at 800 Mb/s, and 0.78
and 0.79 uApp at 200 Mb/s. The sweep now prints 10, 20, 30 and 40 uApp,
and 2.5, 5, 7.5 and 10 uApp.

Input range on transistors
--------------------------

``eye_range_800`` and ``eye_range_200`` in ``benches/records.toml`` calibrate
the receiver at the nominal input, as the eye testbenches do, and then run
the PRBS7 eye on transistors at the ends of each range with those codes. The
model's eye is the nominal one scaled in proportion to the amplitude, and its
error against each transistor eye says where the model's figures stand
(2026-12-20, this revision).

.. list-table:: 200 Mb/s range, tap1 only: eye (mV) and model error (%)
   :header-rows: 1

   * - Corner
     - 2.5 uApp
     - 20 uApp
     - 40 uApp
   * - tt
     - 76.3, 1.9
     - 578.0, 3.5
     - 744.2, 60.8
   * - ss_hot
     - 75.9, 1.2
     - 483.2, 24.2
     - 582.9, 105.8

.. list-table:: 800 Mb/s range: eye (mV) and model error (%)
   :header-rows: 1

   * - Corner
     - 20 uApp
     - 80 uApp
     - 120 uApp
   * - tt
     - 129.6, 2.4
     - 473.4, 12.1
     - 565.5, 40.8
   * - ss_hot
     - 125.1, 2.1
     - 393.3, 30.0
     - 449.1, 70.7

The runs at ff_cold did not finish in the session that made these records,
so the input range rests on tt and ss_hot.
The eyes stay open at every amplitude run, and they compress above the
nominal input, where the linear model reads high. The model's figures stand
at and below the nominal inputs, where its error is 15% or less, and not
above them.

Levels at the upper inputs
--------------------------

``benches/records_levels.toml`` runs the levels testbench on the schematic
line with the peak input raised in both ranges (``levels_input_mid``: 80 uApp
at 800 Mb/s and 20 uApp at 200 Mb/s; ``levels_input``: 120 and 40 uApp), at
trim codes 0, 16 and 31, with the mean on inn. The sign-off row holds 50 mV
at the nominal inputs (40 and 10 uApp) at every corner. The smallest margins
are below (2026-12-20, this revision's code files).

.. list-table:: Smallest Vds - Vdsat (mV) and the device that sets it
   :header-rows: 1

   * - Corner
     - 80 uApp, 800 Mb/s
     - 120 uApp, 800 Mb/s
     - 20 uApp, 200 Mb/s
     - 40 uApp, 200 Mb/s
   * - tt
     - 51.0 (apc1 slow pair)
     - 5.6 (apc1 slow pair)
     - 53.4 (apc1 slow pair)
     - -24.3 (apc1 slow pair)
   * - ss_hot
     - -1.7 (apc1 slow pair)
     - -39.3 (apc1 slow pair)
     - 1.0 (apc1 slow pair)
     - -63.9 (apc1 slow pair)
   * - ff_cold
     - 88.0 (apc3 slow pair)
     - 60.3 (apc1 slow pair)
     - 89.4 (apc3 slow pair)
     - 26.3 (apc1 slow pair)

Twice the swing at x0 takes apc1's slow pair out of saturation on the bright
side. At ss_hot the margin is lost at twice the nominal input in both ranges,
so the levels margin of 50 mV holds up to the nominal inputs, 40 uApp at
800 Mb/s and 10 uApp at 200 Mb/s, and not at 80 or 20 uApp. 200 Mb/s data
at 40 uApp belongs on the 800 Mb/s range, whose nominal input it is. An eye
of 200 Mb/s data in the 800 Mb/s range was not run.

Capacitance at inp
------------------

A pad and its protection add capacitance beside the photodiode's 200 fF. The
records run the noise and the TIA testbenches at ss_hot with 300 and 400 fF
at inp (``noise_cpd300``, ``tia_ac_cpd300`` and so on), the dummy half's
copy staying at 200 fF (2026-12-20). At 200 fF the clean-clone CI run read
165.7 nA and 192.4 MHz.

.. list-table:: ss_hot, 800 Mb/s noise and 200 Mb/s bandwidth
   :header-rows: 1

   * - Capacitance at inp (fF)
     - Noise, 1 to 600 MHz (nA)
     - Bandwidth, 200 Mb/s range (MHz)
   * - 200
     - 165.7
     - 192.4
   * - 300
     - 185.8
     - 137.9
   * - 400
     - 210.2
     - 107.6

Both rows hold at 300 fF and both are missed at 400 fF (limits 200 nA and
120 MHz), so the capacitance at inp, photodiode included, must stay at
300 fF or less. The eyes with 300 and 400 fF at inp
(``eye_cpd300`` and ``eye_cpd400``) did not finish in the session that made
these records and are not given.

DC-restore error
----------------

``dc_restore`` puts 1 uA more on inp than on inn at each range's mean and
reads the change of the output at the operating point (2026-12-20).

.. list-table:: Output offset per uA of dummy-current error (mV)
   :header-rows: 1

   * - Corner
     - 800 Mb/s
     - 200 Mb/s
   * - tt
     - 6.57
     - 30.97
   * - ss_cold
     - 9.73
     - 47.44
   * - ss_hot
     - 6.39
     - 31.28
   * - ff_cold
     - 6.32
     - 28.37
   * - ff_hot
     - 3.25
     - 15.43

With the worst trimmed residual of the clean-clone CI run at each corner and
range, the 3 mV limit leaves 0.066 uA of error at 800 Mb/s (ff_cold) and
0.023 uA at 200 Mb/s (ss_cold), which the datasheet gives as the DC-restore
accuracy.

Settling
--------

``settling`` runs the receiver for 60 us after each event and gives the time
from the event to the last excursion of outp - outn beyond 1 mV of its final
value (``model/settle.py``). The supply ramps from 0 V to vdd in 1 us with
both inputs at the mean. The range changes at 2 us with 5 uA on both inputs,
the codes staying those of the first range. The mean photocurrent halves at
2 us on both inputs, as the DC restore follows it. The run is ``signoff sim
benches/records.toml settling --corner tt`` (2026-12-20, this revision). The
run at ss_hot did not finish in the session that made these records.

.. list-table:: Time to within 1 mV of the final output at tt (us)
   :header-rows: 1

   * - Event
     - 800 Mb/s range
     - 200 Mb/s range
   * - Supply ramp, from its end
     - 12.3
     - 12.6
   * - Change of range, into this range
     - 9.0
     - 8.7
   * - Mean photocurrent halved
     - 8.0
     - 8.3

Calibrated eye with mismatch
----------------------------

This record predates this revision's tap DACs, supply-rejection change and
redrawn delay line, and was not run again. ``signoff sim signoff/coife.toml
eye --samples 3`` runs the whole calibration
and the transistor eye at three fixed mismatch seeds, so each sample gets its
own bank, tap and trim codes as a chip would.

.. list-table:: Eye at 800 Mb/s, 40 uApp, after calibration and trim
   :header-rows: 1

   * - Corner and seed
     - Eye (mV)
     - Model error (%)
     - tap0, tap2
     - Trim code
     - Offset after trim (mV)
   * - ss_hot, nominal
     - 227.8
     - 7.1
     - -8, -42
     - 16
     - 0.07
   * - ss_hot, 1
     - 230.0
     - 8.0
     - -9, -42
     - 18
     - 1.21
   * - ss_hot, 2
     - 186.9
     - 8.1
     - -7, -46
     - 17
     - 0.54
   * - ss_hot, 3
     - 229.9
     - 7.3
     - -8, -41
     - 17
     - 1.42
   * - ff_hot, nominal
     - 125.2
     - 1.5
     - 0, -41
     - 16
     - 0.18
   * - ff_hot, 1
     - 124.4
     - 3.5
     - 0, -42
     - 17
     - 0.93
   * - ff_hot, 2
     - 112.5
     - 2.4
     - 1, -44
     - 17
     - 1.16
   * - ff_hot, 3
     - 124.6
     - 3.2
     - 1, -41
     - 17
     - 0.86

Every sample chose bank code 0 at ss_hot and 5 at ff_hot, and tap1 at full
scale. No sample failed a row. The smallest eye, 112.5 mV at ff_hot seed 2,
is 2.2 times the specification's 50 mV.

Offset trim over 30 samples
---------------------------

``make offset-record`` runs the offset testbench over 30 fixed mismatch
samples at every corner and in both ranges, on the schematic blocks with the
extracted line, with each sample's offsets at both end codes
(``COIFE_TRIM_ENDS=1``), and reduces the run folders with ``python3
doc/reach.py --samples 30``. The table comes from the record of revision
40ef02d (2026-12-20, 300 runs, 175 core-minutes), whose rows equal those of
revision 9128806's record to every digit but at ff_cold, and its ff_cold rows
from a rerun at ff_cold on revision 1903eca (``COIFE_TRIM_ENDS=1 signoff sim
signoff/coife.toml offset --corner ff_cold --samples 30``, 2026-12-21), whose
testbench fails where ngspice falls back to a transient operating point and
first solves such a point again in fresh processes (design notes,
"Operating points that depend on what came before"). In that rerun sample 29
at ff_cold and 200 Mb/s has no converged operating point at the mid code in
any of the three processes, so its run fails, and the 200 Mb/s row at ff_cold
stands over the other 29 samples (``doc/runs.reach`` on them, by hand, since
``doc/reach.py`` refuses a corner with a failed sample). The 800 Mb/s row at
ff_cold, with samples 16 and 29 solved in fresh processes, equals that of
revision 9128806's record. The first ten samples are CI's. The reach is the smallest
distance over the samples from a sample's untrimmed offset to the nearer of
its offsets at codes 0 and 31, in standard deviations of the 30 untrimmed
offsets. The LSB is a sample's span over 31 steps.

.. list-table:: Offset trim, 30 samples
   :header-rows: 1

   * - Corner
     - Range (Mb/s)
     - Sigma before trim (mV)
     - Reach (sigma)
     - LSB (mV)
     - Worst after trim (mV)
     - Samples over 3 mV
   * - tt
     - 800
     - 28.35
     - 2.49
     - 4.69 to 5.94
     - 2.56
     - 0
   * - tt
     - 200
     - 28.36
     - 2.04
     - 3.85 to 5.20
     - 3.81
     - 1
   * - ss_cold
     - 800
     - 33.85
     - 2.03
     - 4.57 to 6.00
     - 2.70
     - 0
   * - ss_cold
     - 200
     - 36.29
     - 1.63
     - 3.93 to 5.60
     - 19.08
     - 2
   * - ss_hot
     - 800
     - 26.91
     - 2.52
     - 4.49 to 5.64
     - 2.72
     - 0
   * - ss_hot
     - 200
     - 25.70
     - 2.01
     - 3.43 to 4.54
     - 5.57
     - 1
   * - ff_cold
     - 800
     - 28.20
     - 2.46
     - 4.64 to 5.99
     - 2.71
     - 0
   * - ff_cold
     - 200, 29 samples
     - 28.77
     - 2.11
     - 4.04 to 5.59
     - 2.57
     - 0
   * - ff_hot
     - 800
     - 20.16
     - 3.06
     - 4.11 to 5.07
     - 2.22
     - 0
   * - ff_hot
     - 200
     - 19.09
     - 2.58
     - 3.28 to 4.26
     - 1.76
     - 0

The four samples over 3 mV all stop at code 0 in the 200 Mb/s range: sample
30 at tt (68.5 mV before trim, 3.81 mV after), samples 11 and 30 at ss_cold
(72.9 and 86.1 mV before, 4.12 and 19.08 mV after) and sample 30 at ss_hot
(62.0 mV before, 5.57 mV after). The same samples trim within the limit in
the 800 Mb/s range, where the span at the output is wider. The design notes
("Trim reach on fresh samples") give the reach that the trim would need and
the two wider trims that were tried.
