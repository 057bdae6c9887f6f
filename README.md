# COIFE

COIFE is the receiver front end of a short-reach optical link in SKY130. It
turns the current of a 200 fF photodiode into a differential voltage,
equalizes the 250 MHz transmitter channel with a three-tap continuous-time FIR
filter, and drives the input pair of the following comparator. At 800 Mb/s it
is designed to open an eye of at least 50 mV from 40 uApp. It runs from one
supply of 1.62 to 1.98 V over -20 to 85 C and uses only nfet_01v8, pfet_01v8,
res_high_po and cap_mim_m3_1.

```
            rng                      bank[2:0] to every cell, trim[4:0] to apc1, apc3
             |                                |
 inp (PD) --[tia]--x0s--[pa]--x0--[apc1]--[apc2]--x1--[apc3]--[apc4]--x2--[dummy input]
 inn (DC) --[tia]--[rc]--'     |                     |                    |
                             [tap0]                [tap1]               [tap2]
                               '---------------------+--------------------'
                                                 sum (R_L)--[sf]--outp/outn--> comparator
 [bias] beta-multiplier core and a V/R reference that sets every load drop
```

The input stage is a pseudo-differential shunt-feedback TIA whose dummy half
carries a copy of the photodiode capacitance and the DC-restore current. Its
common-mode loop holds the dummy output at VDD - V_D, where V_D = 0.185 VDD is
the drop of every resistor load. The dummy output reaches the post-amplifier
pa through a low-pass of about 90 kHz, and the signal half takes its V_R, tail
gate and load-source gate lines through the same filters, so that neither the
dummy half nor the bias chain adds noise in band. pa is an NMOS pair with plain
resistor loads and 6.6 dB of gain at tt, which divides the noise of every later
stage. The delay line is four first-order all-pass cells, two for each tap
spacing of 0.94 ns, each with a switched pfet accumulation bank at its
slow-path cascode. apc1 carries the 5-bit offset trim, and apc3 a copy with
its outputs crossed, which keeps the trim offset off x2. Three degenerated tap
transconductors with segmented 6-bit plus sign current DACs (seven thermometer
segments for the top three bits, binary units below) sum into a resistive load,
and source followers drive the comparator. Each tap's sign and magnitude
decoder (tap_decode) sits beside it in coife_core.

## Results

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| Eye at 800 Mb/s, 40 uApp PRBS7, calibrated codes (mV) | at least 50 | 257.6 | 363.2 | 239.9 | 245.8 | 128.0 | transistors |
| Model eye, same codes (mV) | | 265.4 | 396.6 | 255.6 | 253.9 | 131.0 | model |
| Model eye against the transistor eye (%) | at most 15 | 3.0 | 9.2 | 6.5 | 3.3 | 2.4 | model |
| Ideal FIR from the codes against the transistor output (%) | reported | 1.9 | 2.3 | 1.9 | 3.1 | 2.3 | model |
| Codes: bank, tap0, tap1, tap2 | | 3, 0, 63, -37 | 1, -6, 63, -34 | 0, -7, 63, -41 | 6, 10, 63, -36 | 5, 1, 63, -41 | model |
| Eye at 200 Mb/s, 10 uApp PRBS7, tap1 only (mV) | at least 50 (own row) | 315.3 | 453.2 | 291.5 | 311.4 | 154.6 | transistors |
| tap1_200 code, and model against transistor eye at 200 Mb/s (%) | reported | 53, 5.1 | 54, 1.0 | 51, 2.9 | 55, 11.6 | 53, 3.6 | model |
| Transimpedance, 800 Mb/s range (dBohm) | 64 to 68 | 66.05 | 67.30 | 67.17 | 65.12 | 64.73 | transistors |
| Transimpedance, 200 Mb/s range (dBohm) | reported | 77.98 | 78.88 | 79.08 | 76.97 | 76.78 | transistors |
| Bandwidth, 200 Mb/s range (MHz) | at least 120 | 235.7 | 222.5 | 192.4 | 329.4 | 239.3 | transistors |
| Input-referred noise, 1 to 600 MHz (nA) | at most 200 (stretch 120) | | | 165.7 | | | transistors |
| Tap spacings in the receiver, bank code (ns) | 0.893 to 0.987 | 0.925, 0.925 (3) | 0.915, 0.919 (1) | 0.944, 0.956 (0) | 0.918, 0.907 (6) | 0.933, 0.929 (5) | transistors |
| Tap spacings of the line alone, bank code (ns) | 0.893 to 0.987 | 0.922, 0.922 (3) | 0.965, 0.966 (2) | 0.939, 0.951 (0) | 0.917, 0.906 (6) | 0.933, 0.929 (5) | extracted |
| Tap DNL, largest of three tables (LSB) | at most 0.5 (own row) | 0.010 | 0.042 | 0.032 | 0.037 | 0.031 | transistors |
| Tap DNL, worst of ten mismatch samples (LSB) | at most 0.5 (own row) | 0.190 | 0.251 | | | | transistors |
| Steps against a tap table's direction, ten samples | 0 (own row) | 0 | 0 | | | | transistors |
| Offset after trim, worst of 10 samples and both ranges (mV) | at most 3 | 2.56 | 2.70 | 2.49 | 2.57 | 2.17 | transistors |
| Offset before trim, range over samples (mV) | reported | -44.4 to 38.5 | -55.4 to 47.7 | -43.4 to 33.0 | -41.8 to 41.1 | -28.5 to 27.5 | transistors |
| Offset sigma before trim, 800 and 200 Mb/s (mV) | stretch, at most 5 | 24.4, 24.0 | 29.7, 31.2 | 23.2, 21.7 | 24.1, 24.6 | 16.9, 16.1 | transistors |
| Trim codes chosen | 1 to 30 (design) | 8 to 24 | 6 to 27 | 8 to 25 | 8 to 24 | 9 to 22 | transistors |
| Phase margin, TIA halves, smallest (deg) | at least 45 | 88.1 | 87.4 | 90.5 | 81.9 | 91.6 | transistors |
| Phase margin, cm, sum and reference loops, smallest (deg) | at least 60 | 73.3 | 73.8 | 76.7 | 69.2 | 72.5 | transistors |
| Bias after a 1 us supply ramp, over its operating point | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | transistors |
| Smallest Vds - Vdsat at the mean, peak, trough and dark input, trim codes 0, 16 and 31 (mV) | at least 50 (own row) | 90.4 | 63.7 | 58.1 | 136.2 | 92.8 | schematic line |
| Supply power, both ranges (mW) | at most 36 | 23.20, 23.26 | | | | | transistors |
| Supply to output, cathode following the supply, worse range (dB) | at most -12 (own row) | -12.95 | -10.72 | -12.83 | -14.32 | -16.90 | transistors |
| Supply to output, quiet cathode, worse range (dB) | reported | 16.47 | 19.69 | 15.41 | 18.29 | 10.52 | transistors |
| Code drift from the committed code files, both ranges (LSB) | at most 2 (own row) | 0 | 0 | 0 | 0 | 0 | model |
| pa gain into apc1, tap0 and wiring (dB) | 5 or more at ss_hot (design) | 6.63 | 7.31 | 6.62 | 6.82 | 4.81 | transistors |
| pa -3 dB frequency (GHz) | 1.5 or more at ss_hot (design) | 2.96 | 2.52 | 2.42 | 3.94 | 3.69 | transistors |

"Transistors" means every block on transistors from its schematic except the
delay line, which is simulated from its extracted layout (Magic, capacitance
only, fingers merged by `make extract`, with one-finger units kept as devices
of their own). "Model" figures come from the Python model in `model/`, fed by
block simulations that the same testbench runs at the same corner. The
figures were made by `bash .ci/run` on a clean clone of revision 1903eca
(2026-12-21), whose `signoff run signoff/coife.toml` ended SIGNOFF OPEN. Its
one failing row, supply_rejection at ss_cold (-10.72 dB against -12 dB), and
the planted fault aimed at that row, which signoff cannot count while the row
is missed without it, stand in `signoff/pending`. signoff labels the rows "on
the schematic" because only one block of the configuration is drawn. The
line alone comes from `signoff run signoff/delay_line.toml` (extracted, SIGNOFF
PASS) and the levels row from `signoff run signoff/levels.toml` on the
schematic line (SIGNOFF PASS), in the same CI run, because the extraction
renumbers the devices whose operating points the levels testbench reads. The
pa figures come from `benches/blocks/pa_dev_ac.sp` with the extracted line as
its load (2026-12-20, before the tap DACs were redrawn) and judge no row.

The control logic `coife_ctrl` is a 4-wire serial register file in
SystemVerilog that drives rng and the code inputs. In the same run its Icarus
testbench ended with 0 failures and 0 unknown outputs after reset, and the
stock OpenROAD flow routed it for a 50 MHz serial clock with 0 violations,
2.18 ns of setup slack and 0.32 ns of hold slack, the worst of the slow and
fast corners with a 5% derate. `doc/coife_ctrl.rst` gives its frame,
registers and results.

The drawn delay line covers 200,700 um2 and carries 8,078 fF of extracted
wiring capacitance. DRC (KLayout and Magic) and LVS are clean, and
`doc/delay_line.png` shows its plan.

![Drawn delay line](doc/delay_line.png)

The trim's LSB at the output, each sample's span from code 0 to code 31 over
31 steps, is 4.1 to 6.0 mV in the 800 Mb/s range and 3.3 to 5.6 mV in the
200 Mb/s range over the 30 samples of `make offset-record`, whose first ten
are CI's; CI's offset testbench no longer solves the end codes. Ten samples
fix a sigma only to about 25%. On that record 4 of the 300 samples keep more than 3 mV after trim,
all in the 200 Mb/s range at code 0 (3.81 mV at tt, 4.12 and 19.08 mV at
ss_cold, 5.57 mV at ss_hot), and the reach is 1.6 to 3.1 standard deviations
against the 4.5 aimed at. Sample 29 at ff_cold and 200 Mb/s has no
converged operating point at the mid code and is not counted. These stand in
`signoff/pending` as `trim_reach`
(`doc/records.rst`, "Offset trim over 30 samples", and
`doc/design_notes.rst`, "Trim reach on fresh samples"). The two
stretch rows, noise (165.7 nA against 120 nA) and offset sigma before trim
(16.1 to 31.2 mV against 5 mV), are missed and gate nothing.
`doc/datasheet.rst` is the reference manual, and `doc/records.rst` holds the
records too long for CI.

## Calibration

The eye testbenches are commands (`python3 -m model.calibrate`). At each
corner they simulate the blocks, fit the model and choose the codes, then run
PRBS7 on the whole receiver on transistors with those codes:

1. The bank code is the entry of the delay table (eight AC runs of the line in
   the receiver at 20 MHz) whose worse spacing lies nearest 0.94 ns.
2. The model composes the AC responses of the front end (channel, TIA and pa
   to x0), the line (x0 to x1 and x2), each tap at full scale and the output
   stage (sum node and follower into the comparator input).
3. tap0 and tap2 come from closed-form least squares on the pulse responses
   sampled at the bit period, with tap1 at full scale, mapped to codes by
   bisection on each tap's transconductance at 10 MHz over its full-scale
   value.
   At 200 Mb/s tap1_200 gives the main pulse the peak that tap1 gives it at
   800 Mb/s at full scale.
4. The trim is the one search, on the transistors with both inputs dark and
   the tap codes set. The offset at code 16 gives a first guess, straight
   lines through the measured codes give the next ones, and the search keeps
   the better of the two neighbouring codes whose offsets straddle zero.

Every other testbench takes the codes of its own corner from
`benches/codes/CORNER.spice` (bank, tap0, tap1, tap2 and tap1_200), which
`make codes` writes from the eye and eye_200 testbenches at each corner. A
plain deck cannot know its corner by name, so the decks run through
`python3 -m model.deck`, which reads the corner that signoff gives it and
includes that corner's file. A corner without a file fails with the file's
name and never borrows another corner's codes. The trim stays at its mid code
16 except where a testbench searches it. Each eye testbench prints
`code_drift_lsb`, the largest difference between its fresh codes and the
committed file, and the rows code_drift and code_drift_200 hold it at 2 LSB.
When a circuit change moves the codes, `make codes` writes the files again in
the same change.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp | input | photodiode anode, photocurrent flows in; the cathode's bias must follow vdd (AC-referenced to it) |
| inn | input | dummy input, DC-restore current equal to the mean photocurrent |
| outp, outn | output | differential output to a PMOS-input comparator |
| rng | input | 1 selects 800 Mb/s (66 dBohm), 0 selects 200 Mb/s (78 dBohm) |
| tap0_6..0, tap1_6..0, tap2_6..0 | input | tap codes, bit 6 sign, bits 5 to 0 magnitude |
| bank_2..0 | input | delay bank code, common to the four cells |
| trim_4..0 | input | offset trim code, mid code 16 |

Codes are static CMOS levels. At 200 Mb/s only tap1 runs, with its own code.

## Use

The sign-off command `signoff` is a tool that this project needs; it is
installed on the design machines and is not part of this repository. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failing item stands in `signoff/pending`, which lists every figure
not yet met and every part not yet built.

On a fresh machine with the PDK, ngspice, Magic and signoff installed, run the
calibrated eye at the typical corner with

    make eye

and the unit tests of the measurement, model and calibration scripts with

    make test

Each command first makes a Python environment in `build/venv` from
`requirements.txt`, and every receiver testbench first draws and extracts the
delay line (`make extract`, about half a minute). `make eye` took 6.5 minutes
(`time make eye`, 6.4 minutes of user time) on a fresh clone of revision
d61f79c with an empty HOME and nothing else running (2026-12-21), against 7.0
minutes for revision dc75c2d, 13.5 minutes before that and an aim of 5
minutes. It prints the
transistor eye, the model's eye and their difference, the FIR comparison and
the chosen bank, tap and trim codes,
and it exits 0 when every row of the testbench is met. `make BENCH
CORNER=ss_hot` runs any testbench at one corner (`make taps` prints the tap
tables' nonlinearity), `make block BENCH=tia_dev_ac` runs a development
testbench of one block (`benches/blocks`), `make layout-png` redraws
`doc/delay_line.png`, and `bash .ci/run` runs the whole check that CI runs.
Its last clean-clone run (`time bash .ci/run`, revision 5b73625,
2026-12-21) took 34.1 minutes on 8 cores and 201 core-minutes of user and
system time. Revision 1903eca, with the same circuits, benches and model,
took 35.6 minutes and 205 core-minutes, against 38.2 minutes and 236
core-minutes for revision 9128806 and 74.5 minutes and 474 core-minutes
before that. It misses the aims of 25
minutes and 180 core-minutes, which stand in `signoff/pending` as `ci_cost`.
A testbench takes up to 1.6 times the CPU time among the run's eight at once
that it takes alone (the taps testbench at tt: 77 against 48 CPU seconds). `python3 doc/cost.py build/signoff/coife build/signoff/delay_line
build/signoff/levels` gives the core-minutes of each testbench and fault from
the notes that every command testbench prints, and `doc/design_notes.rst`
("Sign-off cost") gives the table of that run. `make offset-record` runs the
offset testbench over 30 mismatch samples at every corner and range, with
each sample's offsets at both end codes (about 175 core-minutes), and prints
the reach table of `doc/reach.py`.
`make datasheet` draws the datasheet's plots from the folders of the
last `signoff run signoff/coife.toml` (`RUN=DIR/spec` takes another), and
`make records` makes the long records of `doc/records.rst` in about 40
minutes. `make codes` writes the code files of the five corners in about 12
minutes. `benches/crossed.toml` holds eight crossings of process, supply,
temperature and passives inside the specification's ranges, for
`signoff sim benches/crossed.toml BENCH --corner NAME`. CI does not run it,
and no crossing has a code file yet, so its testbenches stop with the name of
the missing file until `make codes CODE_CONFIG=benches/crossed.toml
CORNERS=NAME` writes one.

`make ctrl-bench` runs the testbench of the control logic in Icarus Verilog,
and `make ctrl-flow` takes the block through the OpenROAD flow in `$FLOW_HOME`
(`/opt/orfs/flow` by default), with NUM_CORES cores or as many as `nproc`
gives. The flow takes about two minutes on four cores and writes only to
`build/ctrl_flow`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block, `coife.spice` is the top |
| layout | the delay line's Magic script, its plot script and the finger merge of its extraction |
| benches | ngspice testbenches, their post scripts, and the model's block decks in benches/model |
| model | the Python model, calibration, trim search and measurement scripts |
| rtl | the control logic, its testbench and flow script, and the flow's configuration in rtl/flow |
| signoff | sign-off configurations, locked limits, pending list |
| tests | unit tests, with their inputs in tests/cases and the planted faults in tests/faults |
| doc | datasheet and its plot script, design review, design notes, long records, the control logic's reference |
