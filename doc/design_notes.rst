Design notes
============

Failures met while building the filter, each with its cause and the fix taken.
Figures come from schematic simulations unless a note says otherwise.

Logic and build
---------------

Register bench saw unknown outputs after reset
   The bench started with trst_n already low, so the flip-flops' negedge
   reset never fired in Icarus. The bench now starts trst_n high and drops
   it, as a real reset does.

Yosys refused the mapped netlist
   ``check -assert`` saw every cell output as undriven because the cells
   were black boxes. The liberty file is read with ``read_liberty -lib``
   before synthesis, so the cells' pin directions are known.

Bias
----

Reference at the wrong current
   The first cut (K = 4 with 5.3 kOhm) gave 34.7 uA at 5.5 uA/um, because
   the lvt device at L = 0.35 um is close to strong inversion and has
   DIBL, so gm R is about 1.25 and not the textbook 1. K = 6 with the
   filter's own 8 kOhm gives 25.9 uA at 4.15 uA/um.

Start-up bench could not see a missing start-up
   From a 0 V ramp the loop starts by itself, so a bias with its start-up
   removed still passed. The bench runs a third case that holds the
   reference off at full supply, which gives 1.7 pA at slow_cold without
   the start-up device.

Reference current moves with supply
   The current moves by about +/-8% (gm by +/-5%) from 1.62 to 1.98 V
   through DIBL in the K-side device and channel-length modulation in the
   NMOS mirror. Low-voltage cascodes halved it but left 0.08 V of margin and
   spoiled the tracking with R at slow_cold, so they were removed. This is
   still open.

Switch cells
------------

Test tap dead zone at slow_cold
   The first gate (lvt NMOS 10 um, PMOS 20 um) reached 1.26 kOhm near
   VCM + 0.27 V, where both halves are weak. Both widths were tripled,
   giving 423 Ohm at worst.

Plain NMOS virtual-ground switches lacked overdrive
   nfet_01v8 had 44 mV of overdrive at slow_cold with the summing node at
   VCM + 0.1 V, because its threshold with body effect is 0.89 V there. The
   virtual-ground switches are nfet_01v8_lvt (140 mV).

Gain strings cannot be made of whole units
   Totals such as 3975 Ohm have no match in whole 16 kOhm units, and a
   series trim unit cannot go below about 1.2 kOhm. Each string is whole
   units plus one shorter unit in parallel, which absorbs both the switch
   and the driver's 25 Ohm.

Lead resistors below the narrow unit's range
   80 to 250 Ohm cannot be made from the 0.35 um unit, whose contact heads
   alone are about 0.9 kOhm. The lead resistors are two res_high_po_5p73
   units in parallel.

Filter
------

Ripple without lead resistors
   With op-amps of 300 MHz GBW the model gives 1.7 dB of ripple for the
   uncompensated leapfrog, against 0.17 dB with a lead resistor of
   1/(2 pi GBW C_k) in series with each integrating capacitor.

Common-mode loop probe at the op-amp pins
   Tian's probe at the op-amp's output pins cut only the weak common-mode
   paths through the filter (loop gain about 0.02) and left the CMFB loop,
   which closes inside the op-amp, unbroken. The common-mode probe now
   sits between the op-amp's outputs and its CMFB sense network.
