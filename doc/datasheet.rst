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

Logic pins are CMOS levels of the one supply, 0 to VDD. The pins bench
(``signoff sim signoff/ola_leapfrog.toml pins --corner tt,slow_cold,fast_hot``
at commit 4bde523, schematic) gives the pull-down current and the vcm figures
below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Voltage range
     - Description
   * - inp, inn
     - in
     - Common mode within 0.1 V of vcm, 0.8 V differential peak-to-peak at
       0 dB
     - Differential input, driver of 25 Ohm per side
   * - outp, outn
     - out
     - vcm +/- 0.2 V a side at full scale (0.8 V differential peak-to-peak)
     - Differential output, for a load of up to 1 pF per side and 20 kOhm
       differential
   * - vcm
     - out
     - 0.36 VDD: 0.583, 0.648 and 0.713 V at slow_cold, tt and fast_hot
     - Common-mode reference for the driving stage. Its output resistance is
       84 to 99 kOhm (92 kOhm at tt), so it drives MOS gates only
   * - tp, tn
     - out
     - Within the tapped node's swing, vcm when the bus is off
     - Test pins, each loaded by 10 pF in the tester
   * - bw_sel
     - in
     - 0 to VDD
     - 0 for 10 MHz, 1 for 5 MHz
   * - gain1, gain0
     - in
     - 0 to VDD
     - Gain code: 0, 6, 12 or 18 dB for codes 0 to 3
   * - tck, tdi, tld, trst_n
     - in
     - 0 to VDD
     - Test clock, data, update strobe and asynchronous reset, each with a weak
       on-chip pull-down that draws 4.6 to 6.8 uA (5.7 uA at tt) when the pin
       is driven high
   * - tdo
     - out
     - 0 to VDD
     - Test register serial output
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
     - One domain for analog and logic

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply, vdd to vss
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Input common mode, from vcm
     - -0.1
     - 0
     - 0.1
     - V
   * - Driver resistance, per side
     -
     - 25
     -
     - Ohm
   * - Output load, per side
     -
     -
     - 1
     - pF
   * - Output load, differential
     - 20
     -
     -
     - kOhm
   * - Test pin load, per pin
     -
     - 10
     -
     - pF
   * - Full-scale output, differential peak-to-peak
     -
     - 0.8
     -
     - V
   * - Test clock tck
     -
     -
     - 50
     - MHz

The register's timing at 50 MHz is met with slack at the kit's slow and fast
views (setup_slack and hold_slack in the characteristics table).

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
node to its pin is a pole at 2.91 MHz at tt, 2.66 MHz at slow_cold and
3.25 MHz at fast_hot (``tap_block`` bench, same run as the pins bench,
schematic of ola_tap). The table gives the transfer from the
differential source (behind 25 Ohm per side) to the test pins at the 0 dB,
10 MHz setting.

Each node and corner has the transfer from the transistors (the ``taps``
bench of the last full sign-off run, extracted op-amp) beside the model's,
which is fed with the same run's model-bench block figures at that corner and
scales the isolation resistors with the filter resistor's factor.

.. test bus table: generated by scripts/datasheet_figures.py

Generated by scripts/datasheet_figures.py (``make datasheet``) from the full ``signoff run`` in build/signoff/ola_leapfrog and the model fed with that run's model-bench block figures at each corner, written 2026-12-23 23:04 UTC at commit baff3e3e3d50. Transistor columns: ola_opamp from the drawn layout, extracted (capacitance only, parallel fingers merged by ``make extract``), any other block from its schematic. 3 MHz is interpolated between the two nearest points of the 40-a-decade sweep.

.. list-table::
   :header-rows: 1

   * - Corner
     - Node
     - 100 kHz, transistors
     - 100 kHz, model
     - 1 MHz, transistors
     - 1 MHz, model
     - 3 MHz, transistors
     - 3 MHz, model
   * - tt
     - 1
     - -0.01 dB, -2.6 deg
     - -0.01 dB, -2.5 deg
     - -0.78 dB, -24.2 deg
     - -0.76 dB, -23.9 deg
     - -4.55 dB, -50.6 deg
     - -4.46 dB, -50.0 deg
   * -  
     - 2
     - -0.01 dB, -2.3 deg
     - -0.00 dB, -2.3 deg
     - -0.32 dB, -22.7 deg
     - -0.29 dB, -22.3 deg
     - -2.04 dB, -62.1 deg
     - -1.96 dB, -61.5 deg
   * -  
     - 3
     - -0.01 dB, -3.5 deg
     - -0.01 dB, -3.4 deg
     - -0.63 dB, -33.7 deg
     - -0.61 dB, -33.3 deg
     - -3.93 dB, -86.1 deg
     - -3.85 dB, -85.6 deg
   * -  
     - 4
     - -0.01 dB, -3.6 deg
     - -0.01 dB, -3.6 deg
     - -0.47 dB, -35.3 deg
     - -0.45 dB, -35.0 deg
     - -2.73 dB, -94.8 deg
     - -2.65 dB, -94.3 deg
   * -  
     - 5
     - -0.02 dB, -4.4 deg
     - -0.01 dB, -4.3 deg
     - -0.55 dB, -42.9 deg
     - -0.53 dB, -42.6 deg
     - -3.38 dB, -116.7 deg
     - -3.30 dB, -116.2 deg
   * -  
     - 6 (input)
     - -0.06 dB, -2.0 deg
     - -0.06 dB, -2.0 deg
     - -0.57 dB, -19.6 deg
     - -0.55 dB, -19.2 deg
     - -3.36 dB, -46.9 deg
     - -3.25 dB, -46.2 deg
   * - slow_cold
     - 1
     - -0.14 dB, -2.8 deg
     - -0.13 dB, -2.8 deg
     - -1.11 dB, -26.5 deg
     - -1.09 dB, -26.3 deg
     - -4.96 dB, -50.6 deg
     - -4.89 dB, -50.2 deg
   * -  
     - 2
     - -0.13 dB, -2.6 deg
     - -0.12 dB, -2.5 deg
     - -0.45 dB, -25.1 deg
     - -0.42 dB, -24.9 deg
     - -2.33 dB, -70.2 deg
     - -2.27 dB, -69.8 deg
   * -  
     - 3
     - -0.14 dB, -3.9 deg
     - -0.13 dB, -3.9 deg
     - -0.89 dB, -38.1 deg
     - -0.87 dB, -37.9 deg
     - -4.61 dB, -95.4 deg
     - -4.54 dB, -95.0 deg
   * -  
     - 4
     - -0.14 dB, -4.1 deg
     - -0.13 dB, -4.1 deg
     - -0.67 dB, -40.2 deg
     - -0.65 dB, -39.9 deg
     - -2.99 dB, -108.1 deg
     - -2.92 dB, -107.8 deg
   * -  
     - 5
     - -0.14 dB, -5.0 deg
     - -0.13 dB, -5.0 deg
     - -0.78 dB, -49.3 deg
     - -0.76 dB, -49.1 deg
     - -3.90 dB, -134.0 deg
     - -3.84 dB, -133.7 deg
   * -  
     - 6 (input)
     - -0.06 dB, -2.2 deg
     - -0.06 dB, -2.2 deg
     - -0.66 dB, -21.3 deg
     - -0.64 dB, -20.9 deg
     - -3.78 dB, -49.4 deg
     - -3.70 dB, -48.9 deg
   * - fast_hot
     - 1
     - 0.01 dB, -2.2 deg
     - 0.01 dB, -2.2 deg
     - -0.57 dB, -21.5 deg
     - -0.55 dB, -21.1 deg
     - -3.86 dB, -49.3 deg
     - -3.76 dB, -48.5 deg
   * -  
     - 2
     - 0.02 dB, -2.0 deg
     - 0.02 dB, -2.0 deg
     - -0.26 dB, -20.0 deg
     - -0.24 dB, -19.6 deg
     - -1.83 dB, -54.2 deg
     - -1.74 dB, -53.5 deg
   * -  
     - 3
     - 0.01 dB, -3.0 deg
     - 0.01 dB, -2.9 deg
     - -0.47 dB, -29.0 deg
     - -0.45 dB, -28.6 deg
     - -3.25 dB, -76.0 deg
     - -3.16 dB, -75.3 deg
   * -  
     - 4
     - 0.01 dB, -3.1 deg
     - 0.01 dB, -3.0 deg
     - -0.37 dB, -30.2 deg
     - -0.35 dB, -29.8 deg
     - -2.43 dB, -81.8 deg
     - -2.34 dB, -81.1 deg
   * -  
     - 5
     - 0.01 dB, -3.7 deg
     - 0.01 dB, -3.7 deg
     - -0.42 dB, -36.4 deg
     - -0.40 dB, -36.0 deg
     - -2.86 dB, -99.7 deg
     - -2.77 dB, -99.0 deg
   * -  
     - 6 (input)
     - -0.06 dB, -1.8 deg
     - -0.06 dB, -1.8 deg
     - -0.48 dB, -17.6 deg
     - -0.46 dB, -17.2 deg
     - -2.87 dB, -43.6 deg
     - -2.75 dB, -42.8 deg


.. end of test bus table

.. image:: test_bus.png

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
6. If any ratio is more than 2% (as the magnitude of ratio / expected - 1) off
   the model's node transfer at the die's own RC factor, the die fails, and
   the integrator whose summing-node equation is least balanced by the
   readings is the one at fault (see Fault localisation below).
7. Clear the register with trst_n before leaving the test mode.

The raw reading without the ratio carries the path's spread over process
(about 1.6 dB at 8.7 MHz for a single pole moving from 2.66 to 3.25 MHz, as in
the ``tap_block`` bench above), so only the ratio suits a check of ripple on a die.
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

Fault localisation
~~~~~~~~~~~~~~~~~~

The ratios of step 4 give every integrator's input and output, so each
integrator's own equation can be checked. The RC factor of the die is the
median of the five integrators' own best factors, so one faulty integrator
cannot pull it. The die fails when a ratio is more than 2% off the model's
transfer at that factor, and the integrator whose equation leaves the largest
residual is named. For example, with integrator 2 built with integrator 1's
capacitor side (2.55 pF in place of 3.05 pF), the five own factors are 0.988,
0.841, 1.000, 1.000 and 1.000, the die's factor is 1.000, its worst ratio is
5.60% off, and the residuals are 0.12, 3.80, 0.01, 0.01 and 0.01%, which names
integrator 2.

``make locate`` plants one slip in each integrator in turn (a damping unit
left out, another integrator's capacitor side, a lead resistor typed ten times
too large, one MIM unit left out, an input unit left out), reads the taps on
the transistors at tt through the ``taps_tester`` bench (extracted op-amp,
other blocks on their schematics) and applies this procedure. It names the
right integrator in all five cases, and the unpatched
die passes at tt, slow_cold and fast_hot with at most 1.52% deviation. The
record (Fault localisation) gives the readings, the run and its limits: the
slips run at tt without mismatch, and a slip in the gain bank or a tap is not
planted.

Model
-----

The model (ola/model.py) solves the leapfrog's nodal equations with each
op-amp as a two-pole amplifier fitted in place, the filter resistors, lead
resistors and capacitors each moved by their own factor, the capacitor bank's
switches, the input strings with their switches and the test-bus path, and the
output noise of every resistor and op-amp. The ``model`` bench feeds it with
block figures simulated at the corner being run (one unit of each resistor and
of the MIM capacitor, the five op-amps in their in-place loads, each gain
string and one test tap), and its -3 dB corner agrees with the
transistors' within 3% at every corner (row model_agreement in the table
below). The model records (Model records) hold what is too long for CI: a
yield of 1000 dies over the RC spread, the op-amp spread and mismatch, every
bandwidth and gain setting at each corner, and the noise breakdown. Every
figure there comes from the model alone.

.. model table: generated by scripts/datasheet_figures.py

Generated by scripts/datasheet_figures.py (``make datasheet``) from the model fed with the model-bench block figures of the full ``signoff run`` in build/signoff/ola_leapfrog, written 2026-12-23 23:04 UTC at commit baff3e3e3d50; every figure here comes from the model.

.. list-table::
   :header-rows: 1

   * - Model figure, 10 MHz, 0 dB
     - tt
     - slow_cold
     - fast_hot
   * - -3 dB corner, model (MHz)
     - 9.809
     - 8.128
     - 12.227
   * - Ripple, model (dB)
     - 0.162
     - 0.166
     - 0.192
   * - Dynamic range, model (dB)
     - 67.23
     - 68.27
     - 67.35
   * - Share of output noise from filter resistors / op-amps (%)
     - 56.8 / 34.3
     - 59.0 / 32.8
     - 54.9 / 35.1
   * - Op-amp GBW in place, fitted (MHz)
     - 340
     - 283
     - 419


.. end of model table

In the model records' yield of 1000 dies every corner lies between 8.54 and
11.68 MHz and every ripple below 0.22 dB.

Electrical characteristics
--------------------------

The tables are written by ``scripts/results_tables.py`` (``make tables``) from
the values that the last full ``signoff run`` of each configuration left; they
are not edited by hand. They come from ``make signoff`` at commit baff3e3,
which ended SIGNOFF PASS for both configurations. The response at each corner,
from the same run's data (``make datasheet``), with the extracted op-amp:

.. image:: response.png

The 5 MHz setting at tt and the 18 dB setting at every corner, with the
model's response at each gain at tt (``make datasheet``, same run):

.. image:: settings.png

The output noise at 10 MHz and 0 dB, from the noise bench at each corner and
from the model at tt with its three main parts:

.. image:: noise.png

.. characteristics table: generated by scripts/results_tables.py

.. end of characteristics table

Every row of the sign-off, with its limit and status at each corner, is on the
verification page (Verification).
