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

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Eye at 800 Mb/s, 40 uApp PRBS7 (mV) | at least 50 | 157.9 | 233.4 | 141.0 | 130.5 |
| Transimpedance, 800 Mb/s range (dBohm) | 64 to 68 | 66.04 | 67.27 | 67.08 | 65.10 |
| Transimpedance, 200 Mb/s range (dBohm) | reported | 77.97 | 78.86 | 79.01 | 76.95 |
| Bandwidth, 200 Mb/s range (MHz) | at least 120 | 250.9 | 238.5 | 200.1 | 350.1 |
| Input-referred noise, 1 to 600 MHz (nA) | at most 200 | | | 286.6 (missed) | |
| Tap spacing, both spacings at the chosen code (ns) | 0.893 to 0.987 | 0.955, 0.970 | 0.929, 0.948 | 0.935, 0.955 | 0.915, 0.925 |
| Offset after trim, worst of 10 samples and both ranges (mV) | at most 3 | 1.18 | 1.50 | 1.01 | 1.02 |
| Offset before trim, range over samples (mV) | reported | -31.0 to 24.7 | -37.0 to 29.1 | -28.3 to 21.6 | -29.7 to 24.6 |
| Offset sigma before trim (mV) | stretch, at most 5 | 12.4 to 21.1 | 14.8 to 25.1 | 12.1 to 20.3 | 11.9 to 20.2 |
| Phase margin, TIA halves (deg) | at least 45 | 83.5 | 83.8 | 88.4 | 75.9 |
| Phase margin, cm, sum and reference loops (deg) | at least 60 | 72.8 | 73.6 | 76.5 | 68.8 |
| Bias after a 1 us supply ramp, over its operating point | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 |
| Smallest Vds - Vdsat of tails, DACs, cascodes and pairs (mV) | at least 50 | 90.1 | 85.5 | 52.7 | 121.5 |
| Supply power, both ranges (mW) | at most 36 | 19.5 | | | |

Every figure is from the schematic with estimated wire loads, made by
`signoff run signoff/coife.toml` on 2026-12-19 (10 minutes on 8 cores). Offset
rows use ten fixed mismatch seeds at each corner. The tap spacing is judged on
the extracted delay line, which is not drawn yet. The model, the control
logic and the datasheet are not built yet. `signoff/pending` lists these
parts and the noise row, and the verdict is therefore SIGNOFF OPEN.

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

On a fresh machine with the PDK, ngspice and signoff installed, run the eye at
the typical corner with

    make eye

and the unit tests of the measurement and calibration scripts with

    make test

Each command first makes a Python environment in `build/venv` from
`requirements.txt`. `make eye` prints the eye opening and every row of that
testbench, and it ends with an error status for as long as the model rows of
the same testbench (model_eye and fir_comparison) are not measured, which
stays so until the model is built. `make BENCH CORNER=ss_hot` runs any testbench at one
corner, `make block BENCH=tia_dev_ac` runs a development testbench of one
block (`benches/blocks`), and `bash .ci/run` runs the whole check that CI
runs.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block, `coife.spice` is the top |
| benches | ngspice testbenches and their post scripts |
| model | measurement, calibration and trim search scripts |
| signoff | sign-off configuration, locked limits, pending list |
| tests | unit tests, with their inputs in tests/cases |
| doc | design review and design notes |
