# OLA Leapfrog

OLA Leapfrog is a fifth-order active-RC low-pass channel filter for the receive
baseband of a 2.4 GHz radio on SKY130, built from the kit's 1.8 V devices. It is
a leapfrog of the doubly terminated 0.1 dB Chebyshev ladder (element values
1.14681, 1.37121, 1.975, 1.37121, 1.14681), realised with five fully
differential integrators, the first and last lossy. The corner is 10 MHz and
untrimmed, a capacitor bank halves it to 5 MHz, a one-hot input bank gives 0,
6, 12 or 18 dB, and a serial test register lets a production tester put any
integrator, or the filter input, on a pair of test pins while the filter runs.
It works from 1.62 to 1.98 V and from -40 to 85 C.

```
            gain bank          leapfrog of five integrators             out
 inp/inn ─▶ R/2..R/16 ─▶ [∫1 lossy] ⇄ [∫2] ⇄ [∫3] ⇄ [∫4] ⇄ [∫5 lossy] ─▶ outp/outn
   │                        │        │      │      │        │
   └─ tap6                  tap1     tap2   tap3   tap4     tap5   5.33 kOhm + lvt gate each
                            └──────── test bus (held at VCM when off) ───────▶ tp/tn
 ola_bias: constant-gm reference on the filter's own R, five op-amp currents, VCM = 0.36 VDD
 ola_testreg: 8-bit serial register (tck, tdi, tld, trst_n) ─▶ bw5, g0..g3, tap1..tap6, bus_off
```

Each integrator is a two-stage Miller op-amp with an lvt PMOS input pair,
triode-MOS nulling resistors and resistive-sense CMFB, around MIM integrating
capacitors with a phase-lead resistor in series. Every filter resistor is two
16 kOhm res_high_po units in parallel, and the op-amps are biased from a
constant-gm reference on the same unit, so their bandwidth tracks the filter's
RC product over corners. The datasheet (`doc/datasheet.rst`) has the pins,
settings, test register and the tester's procedure.

## Results

The last full sign-off run (`.ci/run` on a clean clone, extracted op-amp in all five positions, the rest on the schematic) met every built row except two project rows, `headroom_margin` (-59.5 mV at fast_hot) and `input_tap_band_edge_mismatch` (0.223 dB at tt), which stand in `signoff/pending` with their figures. It took about 70 minutes on 8 cores, over the 30 minutes that CI aims at, because the extracted op-amp writes every finger as a device. The tables below are older: the first is from the schematic before the op-amp was drawn, and the Drawn op-amp section gives the first extracted figures.

Every figure below is from the schematic. After the last full `signoff run signoff/ola_leapfrog.toml`, the op-amp's nulling devices and two of its bias diodes changed, so every transistor row was rerun with `signoff sim signoff/ola_leapfrog.toml BENCH --corner CORNER` at each corner, the mismatch rows with their 8 samples at tt. None is from the model or from an extracted layout, because the op-amp is not drawn yet. Rows marked project are the project's own, from the design review; the others are the specification's.

| Figure | Corner | Value | Limit | From |
|---|---|---|---|---|
| -3 dB corner, 10 MHz | tt / slow_cold / fast_hot | 9.82 / 8.14 / 12.24 MHz | 8.0 to 12.5 MHz | schematic |
| -3 dB corner, 8 mismatch samples | tt | 9.80 to 9.84 MHz | 8.0 to 12.5 MHz | schematic |
| Passband ripple, 100 kHz to 0.88 f3db | tt / slow_cold / fast_hot | 0.15 / 0.18 / 0.18 dB | 0.5 dB at most | schematic |
| Passband ripple, 8 mismatch samples | tt | 0.16 dB worst | 0.5 dB at most | schematic |
| Rejection at 25 MHz | fast_hot (worst) | 42.4 dB | 30 dB at least | schematic |
| IM3, 4 and 5 MHz, 200 mV peak each | tt / slow_cold / fast_hot | -87.0 / -76.7 / -92.5 dBc | -45 dBc (stretch -55) | schematic |
| IM3, driver common mode VCM +/- 0.1 V | slow_cold (worst) | -76.5 dBc | -45 dBc (project, stretch -55) | schematic |
| Output tone level of the IM3 bench | slow_cold (worst) | 0.02% from 200 mV | 2% (project) | schematic |
| Dynamic range, 10 kHz to 10 MHz | tt (worst) | 67.4 dB (121 uV rms) | 60 dB at least | schematic |
| Gain shift with the bus on any node | fast_hot (worst) | 0.039 dB | 0.2 dB at most | schematic |
| Supply power, idle | tt | 13.5 mW | 16 mW at most | schematic |
| -3 dB corner, 5 MHz setting | tt | 4.99 MHz | 4.0 to 6.25 MHz | schematic |
| Gain step error | slow_cold (worst) | 0.028 dB | 0.3 dB (stretch) | schematic |
| Gain after power-up, 2 MHz, transient | tt / worst (slow_cold) | -0.08 / -0.17 dB | -1 to 1 dB | schematic |
| Differential phase margin in place, bus on | fast_hot (worst), tt | 55.4 deg, 60.6 deg | 45 deg at least | schematic |
| Common-mode phase margin in place | slow_cold (worst) | 61.7 deg | 45 deg at least | schematic |
| Reference current after start-up, op-amps as loads | slow_cold (worst) | 18.5 uA | 1 uA at least | schematic |
| Bias sink saturation margin after start-up | slow_cold (worst) | 288 mV | 50 mV (project) | schematic |
| Register bench failures, reset unknowns | Icarus | 0, 0 | 0 | RTL in Icarus |
| Ripple and corner at 18 dB | slow_cold (worst) | 0.44 dB, 8.02 MHz | 0.5 dB, 8.0 to 12.5 MHz (project) | schematic |
| Recovery from every op-amp node at VDD | slow_cold (worst) | -0.17 dB | -1 to 1 dB (project) | schematic |
| Tester's load, main step and node 3 on the pins | slow_cold (worst) | 5.88 dB, 0.23 dB off | 5.7 to 6.3 dB, 0.5 dB (project) | schematic |
| Test-pin ratio to the input tap | slow_cold (worst) | 0.005 dB | 0.2 dB (project) | schematic |
| Headroom, saturation margin and switch overdrive | fast_hot (worst) | 53 mV | 50 mV (project) | schematic |

The model agreement, the register's flow (slack and routing) and the drawn op-amp are not built yet, so `signoff run` ends SIGNOFF OPEN with those rows in `signoff/pending`. Of the corner crossings outside the specification's three corners, only fast and hot at low supply has been run, and the CMFB pair is out of saturation there (see `signoff/pending`). The noise bench at fast_hot reaches its operating point through ngspice's transient fallback (see `doc/design_notes.rst`).

## Drawn op-amp

The op-amp with its CMFB is drawn by `layout/ola_opamp.tcl`, a Magic script
that places the kit's device generators and wires them with explicit paint and
vias. `make layout` writes `build/layout/ola_opamp.gds`, 209 by 203 um, and
`make layout-plot` redraws `doc/ola_opamp_layout.png` from it. The device
sizes sit in one table at the top of the script, equal to
`spice/ola_opamp.spice`, and the script splits large devices into several
generator instances, which LVS merges again.

![ola_opamp layout](doc/ola_opamp_layout.png)

The devices are placed in rows, each half a mirror image of the other about
the vertical centre line. From the top, two rows hold the output PMOS loads and
the tail source, then the bias mirrors with the fold loads and PMOS cascodes,
the input pair, the CMFB pair, the folding sinks with the CMFB diodes, the NMOS
cascodes with the output devices, nulling devices and NMOS bias, the resistors
and the MIM capacitors. The input pair is ten instances of four fingers in the
order D P N P N N P N P D (P for xm1p, N for xm1n, D a dummy with gate, drain and
source on tail), so both halves share one centroid, on one n-well tied to tail
and kept apart from the vdd wells. The CMFB pair is D A B B A D on its own well
on ctail. Every device has the generator's guard ring tied to its bulk, and only
vss taps the substrate.

Each row has a channel of metal2 tracks above it, one track a net, which the
devices reach by metal3 stubs (metal4 from the capacitors). Ports and the supplies
run on metal3 trunks in the side margins, where the ports are labelled, and the
other nets that span rows have metal4 trunks beside their own stubs.

`signoff/ola_opamp.toml` (kind analog) signs the block off on its own. It passes
DRC in both decks, LVS and extraction (2.39 pF of wiring, capacitance only), and
holds one project row, the worst differential phase margin in the opamp_loop
bench with the loads of integrators 3 and 5 and the test tap on. The budget's
45 degrees at the worst corner was chosen because wiring capacitance takes the
layout's margin first, while DC gain keeps more than 16 dB above its budget.
The figures come from `signoff run signoff/ola_opamp.toml`, where the deck
simulates the extracted layout, and from `signoff sim ... --schematic` for the
schematic column.

| Figure (opamp_loop bench) | Corner | Extracted layout | Schematic | Limit |
|---|---|---|---|---|
| Worst differential phase margin | tt / slow_cold / fast_hot | 58.4 / 51.1 / 52.5 deg | 66.4 / 57.6 / 59.3 deg | 45 deg at least (project) |
| DC gain in place, integrator 3 | tt / slow_cold / fast_hot | 82.1 / 86.7 / 76.1 dB | 82.1 / 86.7 / 76.2 dB | not a row |
| Worst common-mode phase margin | tt / slow_cold / fast_hot | 60.1 / 66.6 / 54.8 deg | 63.3 / 70.1 / 58.0 deg | not a row |

The filter's configuration puts the extracted op-amp in all five positions,
with everything else on the schematic. The figures below come from
`signoff sim signoff/ola_leapfrog.toml ac --corner C --samples 0` and
`signoff sim signoff/ola_leapfrog.toml stability --corner C` on this layout,
next to the schematic figures of the Results table. Ripple grows by up to
0.12 dB and the in-place margin drops by 7 to 8 degrees, and every row still
holds.

| Figure | Corner | Extracted op-amp | Schematic | Limit |
|---|---|---|---|---|
| -3 dB corner, 10 MHz | tt / slow_cold / fast_hot | 9.84 / 8.15 / 12.27 MHz | 9.82 / 8.14 / 12.24 MHz | 8.0 to 12.5 MHz |
| Passband ripple | tt / slow_cold / fast_hot | 0.21 / 0.17 / 0.32 dB | 0.15 / 0.18 / 0.20 dB | 0.5 dB at most |
| Rejection at 25 MHz | fast_hot (worst) | 42.4 dB | 42.4 dB | 30 dB at least |
| Differential phase margin in place, bus on | tt / fast_hot | 52.1 / 46.5 deg | 60.4 / 53.9 deg | 45 deg at least |
| Common-mode phase margin in place | tt / fast_hot | 54.4 / 54.5 deg | not listed / 61.2 deg | 45 deg at least |

A planted layout fault (`tests/faults/layout_pair_finger.patch`) draws one
input-pair instance as xm1n in place of xm1p, and LVS catches it.

The model agreement, the register's flow (slack and routing) and the drawn op-amp are not built yet, so `signoff run` ends SIGNOFF OPEN with those rows in `signoff/pending`. The corner crossings outside the specification's three corners are run outside CI by `make crossings` and recorded in `doc/crossings.rst`, misses included (the untrimmed corner leaves 8.0 to 12.5 MHz at the RC extremes, and some op-amp devices lose headroom at 1.62 V). A longer mismatch run with seeds that CI does not use is `make mismatch`, recorded in `doc/mismatch.rst`. The noise bench at fast_hot reaches its operating point through ngspice's transient fallback (see `doc/design_notes.rst`).

## Tools

The project needs the chip machine's tools: ngspice 45, Yosys with read_slang,
Icarus Verilog, the sky130A kit under `$PDK_ROOT`, Python 3 with venv, and
`signoff`, the project's sign-off command (`signoff help`). `signoff run` judges
every configuration in `signoff/` against the specification's locked limits in
`signoff/ola_leapfrog.limits.toml`. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`, with its reason.

## Getting started

On a fresh machine, each of these sets up the Python packages in `build/venv`
first:

```
make main     # the whole filter powering up, and its AC response, at tt
make test     # the project's own tests (pytest)
```

`make signoff` runs `signoff run` on every configuration, as CI does
(`.ci/run`). While designing, one bench at one corner is
`signoff sim signoff/ola_leapfrog.toml BENCH --corner tt`.

Two longer runs stay outside CI and rewrite their records in `doc/` when rerun:

```
make crossings   # block benches at the thirteen corner crossings, about 20 minutes with JOBS=2
make mismatch    # 30 samples at tt, 45 at slow_cold and fast_hot, about 40 minutes with JOBS=4
```

## Layout

| Path | Contents |
|---|---|
| `spice/` | One subcircuit a file: `ola_opamp`, `ola_bias`, `ola_capbank`, `ola_gainbank`, `ola_tap`, `ola_filter`, `ola_leapfrog`, and the generated gate-level `ola_testreg` |
| `rtl/`, `tb/`, `syn/` | Test register in SystemVerilog, its Icarus benches, the Yosys script |
| `layout/` | Magic script that draws the op-amp on the kit's device generators |
| `benches/` | ngspice decks, one a bench, and the fixtures they include |
| `ola/` | Measurements from the benches' data, the filter model, the stability command bench |
| `tests/` | pytest tests of the measurements and the model, inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | Configuration, the locked limits and the pending list |
| `doc/` | Datasheet, design review, design notes, attempt records, the crossings and mismatch records |
