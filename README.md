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

RESULTS_TABLE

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

## Layout

| Path | Contents |
|---|---|
| `spice/` | One subcircuit a file: `ola_opamp`, `ola_bias`, `ola_capbank`, `ola_gainbank`, `ola_tap`, `ola_filter`, `ola_leapfrog`, and the generated gate-level `ola_testreg` |
| `rtl/`, `tb/`, `syn/` | Test register in SystemVerilog, its Icarus benches, the Yosys script |
| `benches/` | ngspice decks, one a bench, and the fixtures they include |
| `ola/` | Measurements from the benches' data, the filter model, the stability command bench |
| `tests/` | pytest tests of the measurements and the model, inputs in `tests/cases/` |
| `signoff/` | Configuration, the locked limits and the pending list |
| `doc/` | Datasheet, design review, design notes, attempt records |
