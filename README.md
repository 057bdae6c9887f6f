# COIFE

COIFE is the receiver front end of a short-reach optical link in SKY130. It
turns the current of a 200 fF photodiode into a differential voltage,
equalizes the 250 MHz transmitter channel with a three-tap continuous-time FIR
filter, and drives the input pair of the following comparator. At 800 Mb/s it
is designed to open an eye of at least 50 mV from 40 uApp. It runs from one
supply of 1.62 to 1.98 V over -20 to 85 C and uses only nfet_01v8, pfet_01v8,
res_high_po and cap_mim_m3_1.

```
            rng                      bank[2:0] to every cell, trim[4:0] to apc1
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
slow-path cascode. apc1 carries the 5-bit offset trim. Three degenerated tap
transconductors with 6-bit plus sign current DACs sum into a resistive load,
and source followers drive the comparator.

## Results

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Eye at 800 Mb/s, 40 uApp PRBS7 (mV) | at least 50 | 258.9 | 378.1 | 228.7 | 240.6 | 124.4 |
| Eye at 200 Mb/s, 10 uApp PRBS7, tap1 only (mV) | at least 50 (own row) | 279.5 | 398.1 | 266.7 | 265.9 | 134.8 |
| Transimpedance, 800 Mb/s range (dBohm) | 64 to 68 | 66.01 | 67.25 | 67.06 | 65.08 | 64.67 |
| Transimpedance, 200 Mb/s range (dBohm) | reported | 77.94 | 78.84 | 78.99 | 76.93 | 76.73 |
| Bandwidth, 200 Mb/s range (MHz) | at least 120 | 236.0 | 224.1 | 189.1 | 327.2 | 237.0 |
| Input-referred noise, 1 to 600 MHz (nA) | at most 200 (stretch 120) | | | 166.2 | | |
| Tap spacings in the receiver, bank code (ns) | 0.893 to 0.987 | 0.919, 0.917 (3) | 0.962, 0.961 (2) | 0.933, 0.943 (0) | 0.915, 0.904 (6) | 0.930, 0.925 (5) |
| Tap spacings of the line alone, bank code (ns) | 0.893 to 0.987 | 0.916, 0.914 (3) | 0.956, 0.954 (2) | 0.928, 0.938 (0) | 0.976, 0.961 (7) | 0.929, 0.925 (5) |
| Offset after trim, worst of 10 samples and both ranges (mV) | at most 3 | 1.79 | 1.85 | 1.82 | 1.46 | 1.55 |
| Offset before trim, range over samples (mV) | reported | -23.1 to 24.2 | -24.9 to 29.0 | -19.5 to 23.6 | -24.5 to 22.8 | -17.5 to 18.0 |
| Offset sigma before trim, 800 and 200 Mb/s (mV) | stretch, at most 5 | 14.9, 11.9 | 17.6, 15.1 | 14.1, 11.2 | 14.6, 11.4 | 10.7, 8.3 |
| Trim codes chosen | 1 to 30 (design) | 9 to 23 | 8 to 24 | 9 to 22 | 9 to 23 | 10 to 22 |
| Phase margin, TIA halves (deg) | at least 45 | 87.5 | 86.4 | 90.7 | 81.7 | 91.7 |
| Phase margin, cm, sum and reference loops (deg) | at least 60 | 73.4 | 73.8 | 76.7 | 69.2 | 72.5 |
| Bias after a 1 us supply ramp, over its operating point | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| Smallest Vds - Vdsat at the mean, peak, trough and dark input (mV) | at least 50 (own row) | 101.4 | 66.4 | 55.6 | 142.2 | 102.4 |
| Supply power, both ranges (mW) | at most 36 | 23.1 | | | | |
| pa gain into apc1, tap0 and wiring (dB) | 5 or more at ss_hot (design) | 6.63 | 7.31 | 6.62 | 6.82 | 4.81 |
| pa -3 dB frequency (GHz) | 1.5 or more at ss_hot (design) | 2.96 | 2.52 | 2.42 | 3.94 | 3.69 |

The receiver figures were made by `signoff run signoff/coife.toml` on
2026-12-20, with every block on transistors from its schematic except the delay
line, which is simulated from its extracted layout (Magic, capacitance only,
fingers merged by `make extract`). signoff labels these figures "on the
schematic" because only one block of the configuration is drawn. The line
alone was run by `signoff run signoff/delay_line.toml` (extracted, SIGNOFF
PASS), and the levels row by `signoff run signoff/levels.toml` on the
schematic line, because the extraction renumbers the devices whose operating
points it reads. Eyes use the fixed codes of `benches/codes.spice`, chosen at
tt. Offset rows use ten fixed mismatch seeds at each corner and range. The pa
figures come from `benches/blocks/pa_dev_ac.sp` with the extracted line as its
load and judge no row.

The drawn delay line covers 198,940 um2 and carries 7,729 fF of extracted
wiring capacitance. DRC (KLayout and Magic) and LVS are clean, and
`doc/delay_line.png` shows its plan.

![Drawn delay line](doc/delay_line.png)

The trim's LSB is 3.0 to 4.3 mV at the output and its reach is 3.3 to 6.5
standard deviations of the untrimmed offset. In the 800 Mb/s range at tt,
ss_cold, ss_hot and ff_cold the reach is under four standard deviations, as
`doc/design_notes.rst` explains. The model and the
datasheet are not built yet. `signoff/pending` lists these parts, so the
verdict of `signoff/coife.toml` is SIGNOFF OPEN.

The control logic `coife_ctrl` is a 4-wire serial register file in
SystemVerilog that drives rng and the code inputs. Its Icarus testbench ends
with no failure and no unknown output after reset. The stock OpenROAD flow
routes it for a 50 MHz serial clock with no violation, 2.18 ns of setup slack
and 0.32 ns of hold slack, the worst of the slow and fast corners
(`signoff sim signoff/coife.toml ctrl_flow`, 2026-12-20).
`doc/coife_ctrl.rst` gives its frame, registers and results.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp | input | photodiode anode, photocurrent flows in |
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
eye at the typical corner with

    make eye

and the unit tests of the measurement and calibration scripts with

    make test

Each command first makes a Python environment in `build/venv` from
`requirements.txt`, and every receiver testbench first draws and extracts the
delay line (`make extract`, a few seconds). `make eye` prints the eye opening
and every row of that testbench, and it ends with an error status for as long
as the model rows of the same testbench (model_eye and fir_comparison) are not
measured, which stays so until the model is built. `make BENCH CORNER=ss_hot`
runs any testbench at one corner, `make block BENCH=tia_dev_ac` runs a
development testbench of one block (`benches/blocks`), `make layout-png`
redraws `doc/delay_line.png`, and `bash .ci/run` runs the whole check that CI
runs. `benches/crossed.toml` holds eight crossings of process, supply,
temperature and passives inside the specification's ranges, for
`signoff sim benches/crossed.toml BENCH --corner NAME`; CI does not run it.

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
| benches | ngspice testbenches and their post scripts |
| model | measurement, calibration and trim search scripts |
| rtl | the control logic, its testbench and flow script, and the flow's configuration in rtl/flow |
| signoff | sign-off configurations, locked limits, pending list |
| tests | unit tests, with their inputs in tests/cases and the planted faults in tests/faults |
| doc | design review, design notes, the control logic's reference and the plot of the drawn line |
