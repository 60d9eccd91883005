OLA Leapfrog datasheet
======================

OLA Leapfrog is a fifth-order 0.1 dB Chebyshev low-pass filter for the receive
baseband of a 2.4 GHz radio on SKY130, built from the 1.8 V devices. It has an
untrimmed 10 MHz corner, a 5 MHz setting, four gains and a test bus that puts
any integrator, or the filter input, on two test pins while the filter runs.
Every figure below names the run that made it and whether it comes from the
schematic, the model or an extracted layout. The characteristics tables come
from the last full sign-off runs, with the drawn op-amp extracted in all five
integrators and the other blocks on their schematics.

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
     - gain_override
     - Gain code used when override is set
   * - 6
     - bandwidth_override
     - Bandwidth code used when override is set
   * - 7
     - override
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
--corner tt``) on the schematic op-amp of the first cut of the whole filter
(commit e05c970), before the op-amp was drawn and the
taps' isolation units went to the wide 1p41 unit; the same bench with the
extracted op-amp is the ``tap_transfer`` row of the characteristics table,
which holds every node within 0.5 dB of the model at 100 kHz and 1 MHz at
every corner.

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
0.05 dB of the input tap's own loading, plus the mismatch of the taps'
isolation resistors, about 0.04 dB at three sigma near the band edge since
they are wide 1p41 units (``taps_edge`` bench at tt, 8 samples, extracted
op-amp; see the design notes). These two are the guard band on a ripple
reading.

When the input common mode is not driven from vcm, the input tap's gate works at
another DC level than the integrator taps, and with the common mode 0.1 V above
vcm the ratio moves by about 0.05 dB more. The rows input_tap_band_edge and
input_tap_band_edge_mismatch of the characteristics table give the ratio's
distance from each node's own transfer at 0.88 f3db in that case, and
gain_steps_through_bus the gain steps read as in step 5, node 5 over node 6 at
1 MHz less the pins-referred correction. Without the correction the 12 to
18 dB step reads 0.23 dB long (schematic, before the op-amp was drawn:
``signoff sim signoff/ola_leapfrog.toml gains_bus --corner
tt,slow_cold,fast_hot --samples 8`` at commit 9321cbe).

Electrical characteristics
--------------------------

The tables are written by ``scripts/results_tables.py`` (``make tables``) from
the values that the last full ``signoff run`` of each configuration left; they
are not edited by hand. They come from ``.ci/run`` on a clean clone of commit
dc31faf. The response at each corner, from the same run's data (``make
plots``, ``scripts/plot_response.py``), with the extracted op-amp:

.. image:: response.png

The filter (``signoff/ola_leapfrog.toml``):

.. results table of ola_leapfrog: generated by scripts/results_tables.py

From the last full ``signoff run signoff/ola_leapfrog.toml`` (run folder written 2026-12-23 17:09 UTC, verdict OPEN). ola_opamp from the drawn layout, extracted (capacitance only, parallel fingers merged by ``make extract``), any other block from its schematic; nothing here comes from the model. Every committed input file of that run is as it is here.

.. list-table::
   :header-rows: 1

   * - Row
     - Corners
     - Value
     - Limit
     - Status
   * - -3 dB corner, 10 MHz setting
     - tt / slow_cold / fast_hot
     - 9.838 / 8.156 / 12.26 MHz
     - 8 to 12.5 MHz
     - met
   * - -3 dB corner, 10 MHz setting, mismatch
     - mismatch
     - 9.811 MHz worst of 8 samples (tt sample 4)
     - 8 to 12.5 MHz
     - met
   * - passband ripple, 100 kHz to 0.88 f3db
     - tt / slow_cold / fast_hot
     - 0.2012 / 0.1709 / 0.2862 dB
     - at most 0.5 dB
     - met
   * - passband ripple, mismatch
     - mismatch
     - 0.2132 dB worst of 8 samples (tt sample 7)
     - at most 0.5 dB
     - met
   * - rejection at 25 MHz below passband gain
     - tt / slow_cold / fast_hot
     - 52.58 / 60.95 / 42.4 dB
     - at least 30 dB
     - met
   * - IM3, tones at 4 and 5 MHz, 200 mV differential peak each at the output
     - tt / slow_cold / fast_hot
     - -86.32 / -75.92 / -91.97 dBc
     - at most -45 dBc
     - met
   * - IM3 stretch goal
     - tt / slow_cold / fast_hot
     - -86.32 / -75.92 / -91.97 dBc
     - at most -55 (stretch) dBc
     - met
   * - 0.8 V differential peak-to-peak against output noise, 10 kHz to 10 MHz
     - tt / slow_cold / fast_hot
     - 67.35 / 68.38 / 67.41 dB
     - at least 60 dB
     - met
   * - main-output passband gain change with the test bus on any node
     - tt / slow_cold / fast_hot
     - 0.03632 / 0.03357 / 0.03997 dB
     - at most 0.2 dB
     - met
   * - supply power, idle
     - tt
     - 13.51 mW
     - at most 16 mW
     - met
   * - -3 dB corner, 5 MHz setting
     - tt
     - 4.989 MHz
     - 4 to 6.25 MHz
     - met
   * - largest error of a 6 dB gain step
     - tt / slow_cold / fast_hot
     - 0.01994 / 0.02768 / 0.01328 dB
     - at most 0.3 (stretch) dB
     - met
   * - in-band gain after power-up, transient
     - tt
     - -0.07435 dB
     - -1 to 1 dB
     - met
   * - in-band gain after power-up, transient, every corner
     - tt / slow_cold / fast_hot
     - -0.07435 / -0.1668 / -0.04008 dB
     - -1 to 1 dB
     - met
   * - smallest differential-loop phase margin of the five op-amps, test bus on
     - tt / slow_cold / fast_hot
     - 51.99 / 55.07 / 47.13 deg
     - at least 45 deg
     - met
   * - smallest common-mode loop phase margin of the five op-amps
     - tt / slow_cold / fast_hot
     - 54.78 / 54.88 / 55.38 deg
     - at least 45 deg
     - met
   * - reference current after slow and fast supply ramps
     - tt / slow_cold / fast_hot
     - 25.27 / 18.5 / 34.17 uA
     - at least 1 uA
     - met
   * - model against transistors, -3 dB corner, 10 MHz setting
     - not measured
     - no value
     - at most 3 %
     - open
   * - self-checking bench failures
     - tt
     - 0
     - at most 0
     - met
   * - outputs unknown after reset
     - tt
     - 0
     - at most 0
     - met
   * - worst setup slack, slow and fast corners
     - not measured
     - no value
     - at least 0 ns
     - open
   * - worst hold slack, slow and fast corners
     - not measured
     - no value
     - at least 0 ns
     - open
   * - routing and DRC violations after detailed routing
     - not measured
     - no value
     - at most 0
     - open
   * - gain at 7 MHz after power-up, so the 10 MHz setting
     - tt / slow_cold / fast_hot
     - -0.0818 / -0.01673 / 0.05815 dB
     - -1 to 1 dB
     - met
   * - test pins after power-up against the input, so the bus is off
     - tt / slow_cold / fast_hot
     - -149.5 / -156 / -128.5 dB
     - at most -40 dB
     - met
   * - in-band gain after starting with every op-amp input and output at the supply
     - tt / slow_cold / fast_hot
     - -0.06996 / -0.1663 / -0.039 dB
     - -1 to 1 dB
     - met
   * - in-place crossover change between the 10 and 5 MHz settings
     - tt / slow_cold / fast_hot
     - 7.114 / 6.313 / 8.369 %
     - at most 15 %
     - met
   * - main output step after the tester loads gain override 01
     - tt / slow_cold / fast_hot
     - 5.95 / 5.878 / 5.978 dB
     - 5.7 to 6.3 dB
     - met
   * - node 3 on the test pins against the datasheet at 1 MHz, after the tester's load
     - tt / slow_cold / fast_hot
     - 0.01307 / 0.2595 / 0.1375 dB
     - at most 0.5 dB
     - met
   * - main output step after the tester loads gain override 01, following a 100 us supply ramp
     - tt / slow_cold / fast_hot
     - 6.017 / 6.021 / 6.012 dB
     - 5.7 to 6.3 dB
     - met
   * - node 3 on the test pins against the datasheet at 1 MHz, after a 100 us supply ramp and the tester's load
     - tt / slow_cold / fast_hot
     - 0.01643 / 0.2703 / 0.1362 dB
     - at most 0.5 dB
     - met
   * - each node's test-pin transfer against the datasheet at 100 kHz and 1 MHz
     - tt / slow_cold / fast_hot
     - 0.01539 / 0.3402 / 0.2005 dB
     - at most 0.5 dB
     - met
   * - each node's reading over the input tap's against the filter's node transfer
     - tt / slow_cold / fast_hot
     - 0.004239 / 0.004926 / 0.004241 dB
     - at most 0.2 dB
     - met
   * - test tap gate resistance over VCM +/- 0.4 V
     - tt / slow_cold / fast_hot
     - 121.7 / 423.4 / 59.23 Ohm
     - at most 500 Ohm
     - met
   * - passband ripple at the 18 dB setting
     - tt / slow_cold / fast_hot
     - 0.4283 / 0.4117 / 0.4739 dB
     - at most 0.5 dB
     - met
   * - -3 dB corner at the 18 dB setting
     - tt / slow_cold / fast_hot
     - 9.684 / 8.031 / 12.07 MHz
     - 8 to 12.5 MHz
     - met
   * - saturation margin of every op-amp and bias device and overdrive of every virtual-ground switch, input CM 0.1 V either side of VCM at 18 dB
     - tt / slow_cold / fast_hot
     - 69.17 / 64.06 / 53.22 mV
     - at least 50 mV
     - met
   * - largest distance of either output tone of the im3 bench from 200 mV differential peak
     - tt / slow_cold / fast_hot
     - 0.01064 / 0.01884 / 0.008177 %
     - at most 2 %
     - met
   * - IM3 with the driver's common mode 0.1 V either side of VCM (row im3 holds it at VCM)
     - 6 cases
     - -75.77 dBc worst (slow_cold cmoffset=-0.1)
     - at most -45 dBc
     - met
   * - IM3 stretch goal with the driver's common mode 0.1 V either side of VCM
     - 6 cases
     - -75.77 dBc worst (slow_cold cmoffset=-0.1)
     - at most -55 (stretch) dBc
     - met
   * - smallest vds - vdsat of the bias sinks xmo1 to xmo5 after each start-up case, loaded by the five op-amps
     - tt / slow_cold / fast_hot
     - 505.9 / 287.8 / 698.6 mV
     - at least 50 mV
     - met
   * - each node's reading over the input tap's against the node transfer at 0.88 f3db, input CM 0.1 V above VCM
     - tt / slow_cold / fast_hot
     - 0.1024 / 0.1023 / 0.07363 dB
     - at most 0.2 dB
     - met
   * - the band-edge ratio with mismatch, in place of the interleaved isolation units of taps 5 and 6
     - mismatch
     - 0.1203 dB worst of 8 samples (tt sample 7)
     - at most 0.2 dB
     - met
   * - largest distance of a gain step from 6 dB, read through the test bus at 1 MHz with the pins-referred correction
     - tt / slow_cold / fast_hot
     - 0.01987 / 0.02328 / 0.01871 dB
     - at most 0.15 dB
     - met

.. end of results table of ola_leapfrog

The op-amp alone (``signoff/ola_opamp.toml``), drawn and extracted:

.. results table of ola_opamp: generated by scripts/results_tables.py

From the last full ``signoff run signoff/ola_opamp.toml`` (run folder written 2026-12-23 17:10 UTC, verdict PASS). ola_opamp from the drawn layout as Magic extracts it, finger by finger (capacitance only), any other block from its schematic; nothing here comes from the model. Every committed input file of that run is as it is here.

.. list-table::
   :header-rows: 1

   * - Row
     - Corners
     - Value
     - Limit
     - Status
   * - worst differential phase margin of the drawn op-amp in the loads of integrators 3 and 5, test tap on; the budget's 45 degrees at the worst corner, because wiring capacitance costs the layout margin first
     - tt / slow_cold / fast_hot
     - 58.51 / 58.88 / 54.6 deg
     - at least 45 deg
     - met

.. end of results table of ola_opamp
