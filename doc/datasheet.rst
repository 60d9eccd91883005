OLA Leapfrog datasheet
======================

OLA Leapfrog is a fifth-order 0.1 dB Chebyshev low-pass filter for the receive
baseband of a 2.4 GHz radio on SKY130, built from the 1.8 V devices. It has an
untrimmed 10 MHz corner, a 5 MHz setting, four gains and a test bus that puts
any integrator, or the filter input, on two test pins while the filter runs.
Every figure below names the run that made it and whether it comes from the
schematic, the model or an extracted layout. No figure here is from an
extracted layout yet, because the op-amp is not drawn.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - inp, inn
     - in
     - Differential input, driver of 25 Ohm per side, common mode within 0.1 V
       of vcm
   * - outp, outn
     - out
     - Differential output, for a load of up to 1 pF per side and 20 kOhm
       differential
   * - vcm
     - out
     - Common-mode reference, 0.36 VDD, for the driving stage (high impedance,
       about 92 kOhm at tt in a schematic operating point of ola_bias, so it
       drives MOS gates only)
   * - tp, tn
     - out
     - Test pins, each loaded by 10 pF in the tester, held at vcm when the bus
       is off
   * - bw_sel
     - in
     - 0 for 10 MHz, 1 for 5 MHz
   * - gain1, gain0
     - in
     - Gain code: 0, 6, 12 or 18 dB for codes 0 to 3
   * - tck, tdi, tld, trst_n
     - in
     - Test clock, data, update strobe and asynchronous reset, each with a weak
       on-chip pull-down (4.6 to 6.8 uA when driven high, from an operating point
       of the pull-down alone at the three corners)
   * - tdo
     - out
     - Test register serial output
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, one domain for analog and logic

Operation
---------

With the tester absent the pull-downs hold trst_n low, so the test register
stays cleared, the bus is off and the filter follows bw_sel and gain1/gain0.
The passband gain is 0 dB at code 0 and rises by 6 dB a code. The 5 MHz
setting doubles every integrating capacitor with a switched copy that carries
its own lead resistor.

Test register
-------------

Bits shift in LSB first on the rising edge of tck while tld is low. A rising
edge of tck with tld high copies the shift register into the update register,
which alone drives the switches, so nothing moves while bits shift. trst_n low
clears both registers. tdo is bit 0 of the shift register.

.. list-table::
   :header-rows: 1

   * - Bit
     - Name
     - Meaning
   * - 2:0
     - node
     - 1 to 5 put that integrator's output on the bus, 6 the filter input, 0
       and 7 none
   * - 3
     - bus_en
     - Enables the selected tap
   * - 5:4
     - gain_ovr
     - Gain code used when ovr is set
   * - 6
     - bw_ovr
     - Bandwidth code used when ovr is set
   * - 7
     - ovr
     - Override bw_sel and gain1/gain0

For example, node 3 on the bus with the gain forced to 6 dB is the word 0x9B,
shifted as 1, 1, 0, 1, 1, 0, 0, 1 and then updated with one tck edge with tld
high.

Test bus transfer
-----------------

Each tap is 5.33 kOhm of res_high_po and an lvt transmission gate of about
120 Ohm at tt into the shared bus, so with the tester's 10 pF the path from a
node to its pin is a pole near 2.8 MHz. The table gives the transfer from the
differential source (behind 25 Ohm per side) to the test pins at the 0 dB,
10 MHz setting.

.. list-table::
   :header-rows: 1

   * - Node
     - 100 kHz, model
     - 1 MHz, model
     - 3 MHz, model
     - 1 MHz, schematic at tt
   * - 1
     - -0.01 dB, -2.5 deg
     - -0.77 dB, -23.9 deg
     - -4.54 dB, -50.1 deg
     - -0.79 dB
   * - 2
     - -0.00 dB, -2.3 deg
     - -0.30 dB, -22.3 deg
     - -2.02 dB, -61.1 deg
     - -0.32 dB
   * - 3
     - -0.01 dB, -3.4 deg
     - -0.61 dB, -33.4 deg
     - -3.89 dB, -85.4 deg
     - -0.63 dB
   * - 4
     - -0.01 dB, -3.6 deg
     - -0.46 dB, -35.0 deg
     - -2.72 dB, -94.1 deg
     - -0.48 dB
   * - 5
     - -0.01 dB, -4.3 deg
     - -0.54 dB, -42.5 deg
     - -3.36 dB, -115.7 deg
     - -0.56 dB
   * - 6 (input)
     - -0.06 dB, -2.0 deg
     - -0.56 dB, -19.4 deg
     - -3.32 dB, -46.6 deg
     - -0.57 dB

The model columns come from ``ola.model.test_pin_transfer`` with ideal
op-amps and a nominal path of 5.45 kOhm into 10.3 pF. The schematic column is
the ``taps`` bench at tt (``signoff sim signoff/ola_leapfrog.toml taps
--corner tt``), which also holds every node within 0.5 dB of the model at
100 kHz and 1 MHz.

Tester's procedure
------------------

1. Power up with trst_n low, then release it.
2. Drive the input common mode from the vcm pin. The ratio in step 4 relies on
   the input tap and the integrator taps sitting at the same DC level, because
   the gate's resistance follows it.
3. For each node of interest, shift in its word with bus_en set, update, and
   read tp - tn at each test frequency.
4. At each gain code, also read node 6 (the input) at the same frequencies, and
   divide each node's reading by it. The path's own pole cancels in the ratio,
   which leaves the node's transfer from the input pins. Take a fresh node-6
   reading at every gain code, because the pin level moves with the selected
   string.
5. Compare the ratios with the model's node transfers. The ratio is referred to
   the input pins, while the gain strings absorb the driver's 25 Ohm, so the
   pins-referred gain of code k reads 20 log((s_k + 25)/s_k) high, with s_k the
   string of code k: 0.05, 0.11, 0.22 and 0.45 dB for codes 0 to 3.
6. Clear the register with trst_n before leaving the test mode.

The raw reading without the ratio carries the path's spread over process
(about 1.6 dB at 8.7 MHz), so only the ratio suits a check of ripple on a die.
What remains in the ratio with the common mode driven from vcm is about
0.03 dB of the input tap's own loading, plus isolation-resistor mismatch (about
0.13 dB at three sigma near the band edge, from the review of the input tap).
These two are the guard band on a ripple reading.

When the input common mode is not driven from vcm, the input tap's gate works at
another DC level than the integrator taps. With the common mode 0.1 V above vcm,
each node's ratio at 0.88 f3db reads at most 0.10 dB away from the node's own
transfer at tt, slow_cold and fast_hot, and at most 0.19 dB over eight mismatch
samples at each of those corners (``taps_edge`` bench, schematic). The gain steps
read as in step 5, node 5 over node 6 at 1 MHz less the pins-referred correction,
stay within 0.024 dB of 6 dB at the same corners and within 0.058 dB with
mismatch (``gains_bus`` bench, schematic). Without the correction the 12 to
18 dB step reads 0.23 dB long. Both figures come from ``signoff sim
signoff/ola_leapfrog.toml taps_edge gains_bus --corner tt,slow_cold,fast_hot
--samples 8`` at commit 9321cbe.

Electrical characteristics
--------------------------

All figures are from the schematic. After the last full ``signoff run
signoff/ola_leapfrog.toml``, the op-amp's nulling devices and two of its bias
diodes changed, so every transistor row below was rerun with ``signoff sim``
of its bench at each corner (the mismatch rows with their 8 samples at tt).
The plot is from the last full run. The response at each corner:

.. image:: response.png

The plot is made by ``make plots`` (``scripts/plot_response.py``) from the same
run's data.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Value
     - Limit
   * - -3 dB corner, 10 MHz
     - tt / slow_cold / fast_hot
     - 9.82 / 8.14 / 12.24 MHz
     - 8.0 to 12.5 MHz
   * - -3 dB corner, 8 mismatch samples
     - tt
     - 9.80 to 9.84 MHz
     - 8.0 to 12.5 MHz
   * - Passband ripple, 100 kHz to 0.88 f3db
     - tt / slow_cold / fast_hot
     - 0.15 / 0.18 / 0.18 dB
     - 0.5 dB at most
   * - Passband ripple, 8 mismatch samples
     - tt
     - 0.16 dB worst
     - 0.5 dB at most
   * - Rejection at 25 MHz
     - fast_hot (worst)
     - 42.4 dB
     - 30 dB at least
   * - IM3, 4 and 5 MHz, 200 mV peak each
     - tt / slow_cold / fast_hot
     - -87.0 / -76.7 / -92.5 dBc
     - -45 dBc (stretch -55)
   * - IM3, driver common mode VCM +/- 0.1 V
     - slow_cold (worst)
     - -76.5 dBc
     - -45 dBc (project, stretch -55)
   * - Dynamic range, 10 kHz to 10 MHz
     - tt (worst)
     - 67.4 dB (121 uV rms)
     - 60 dB at least
   * - Gain shift with the bus on any node
     - fast_hot (worst)
     - 0.039 dB
     - 0.2 dB at most
   * - Supply power, idle
     - tt
     - 13.5 mW
     - 16 mW at most
   * - -3 dB corner, 5 MHz setting
     - tt
     - 4.99 MHz
     - 4.0 to 6.25 MHz
   * - Gain step error
     - slow_cold (worst)
     - 0.028 dB
     - 0.3 dB (stretch)
   * - Gain after power-up, 2 MHz, transient
     - tt / worst (slow_cold)
     - -0.08 / -0.17 dB
     - -1 to 1 dB
   * - Differential phase margin in place, bus on
     - fast_hot (worst), tt
     - 55.4 deg, 60.6 deg
     - 45 deg at least
   * - Common-mode phase margin in place
     - slow_cold (worst)
     - 61.7 deg
     - 45 deg at least
   * - Reference current after start-up, op-amps as loads
     - slow_cold (worst)
     - 18.5 uA
     - 1 uA at least
   * - Bias sink saturation margin after start-up
     - slow_cold (worst)
     - 288 mV
     - 50 mV (project)
   * - Register bench failures, reset unknowns
     - Icarus
     - 0, 0
     - 0
   * - Ripple and corner at 18 dB
     - slow_cold (worst)
     - 0.44 dB, 8.02 MHz
     - 0.5 dB, 8.0 to 12.5 MHz (project)
   * - Recovery from every op-amp node at VDD
     - slow_cold (worst)
     - -0.17 dB
     - -1 to 1 dB (project)
   * - Tester's load, main step and node 3 on the pins
     - slow_cold (worst)
     - 5.88 dB, 0.23 dB off
     - 5.7 to 6.3 dB, 0.5 dB (project)
   * - Test-pin ratio to the input tap
     - slow_cold (worst)
     - 0.005 dB
     - 0.2 dB (project)
   * - Headroom, saturation margin and switch overdrive
     - fast_hot (worst)
     - 53 mV
     - 50 mV (project)
