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

Register cells without junction areas
   The kit's standard-cell netlists give w and l only, so the register is
   simulated without junction areas. A copy of its cells with one 0.29 um
   diffusion each side of every MOS, the rule of the analog cells, was tried
   (renamed cells in a netlist under ``build/``, because the signoff command
   takes the kit's cells under their own names). The testmode bench then
   failed at fast_hot with a main step of -0.05 dB: at the falling edge of
   tck, where the tester moves tld and tdi, shift bits 4 and 1 of the
   sky130_fd_sc_hd__dfrtp_1 flip-flops raced through to 0, and the update
   register took 0x89 instead of 0x9B. The same bench passed with the kit's
   cells as they are (5.96 dB). The rule overstates the flip-flops' inner
   diffusions, which the cells' layouts share, so true areas need the cells
   extracted from their layouts. signoff extracts a kit cell from the kit's
   GDS (``signoff extract``), but its benches take every kit cell from the
   kit's netlist, also when the configuration lists the cell with a layout or
   an extracted netlist, so this stays in ``signoff/pending`` as a tool row.
   ``make register-cells`` stands in: it reruns the testmode bench with the
   twelve kit cells replaced by their extraction from the kit's layout
   (junction areas and wiring). The word loads at every corner: main step
   5.93, 5.93 and 5.90 dB and node 3 on the pins 0.001, 0.198 and 0.128 dB off
   the datasheet at tt, slow_cold and fast_hot, against 5.95, 5.88 and 5.98 dB
   and 0.013, 0.259 and 0.137 dB with the kit's netlists (make register-cells
   at commit 1045de4, extracted op-amp). So the race seen with the 0.29 um
   rule came from the rule, not from the register.

Tester's load missed after a slow supply ramp
   The first slow-ramp bench ran the whole 108 us with a 5 ns max step, and at
   fast_hot the update register never took the word (main step 0.0 dB, test
   pins at -141 dB), while tt and slow_cold passed. The 1 us bench failed the
   same way with a 5 ns max step, so the step control had stepped over the
   flip-flops' internal edges. The slow-ramp bench now runs with trtol=1 and a
   10 ns max step, which gives 6.01 dB and 0.110 dB at fast_hot, as a run paced
   at 0.5 ns did, in about 11k steps.

Op-amp
------

Too little DC gain from a simple two-stage
   The lvt pair at L = 0.35 um has gm/gds of only about 10, so the first
   two-stage cut reached about 47 dB. A telescopic cascode did not fit at
   fast_hot, where the lvt pair's Vsg falls to 0.23 V, so the first stage
   folds into NMOS sinks with NMOS and PMOS cascodes (78 dB in place at tt).

Outputs stuck high or low
   With the pair cut off, fixed sinks outweighed the fold loads and the
   outputs stuck high. With a degenerated CMFB diode out of headroom they
   stuck low. The sinks are now set by the CMFB alone, and part of the fold
   load current follows the CMFB's other side, so the outputs return to VCM
   from either rail.

Nulling device turned off at slow_cold
   On the x side of the Miller capacitor, with its gate at vdd, the triode
   device had only about 0.8 V of Vgs at slow_cold and the loop lost its
   compensation. It sits on the output side as an lvt device, where its
   resistance spreads 1.6 times over corners.

Input noise of 17 nV/rtHz with a 3 MHz 1/f corner
   The NMOS sinks dominated. res_high_po source degeneration on the sinks
   and fold loads, longer loads and a wider pair brought it to 6.1 nV/rtHz
   at 10 MHz with a 1/f corner near 250 kHz.

Common-mode margin too low
   The CMFB diode's pole sat close to the common-mode crossover. A
   capacitive divider at the sense node, copied on the vcm side so both
   CMFB inputs see the same transfer, lifted the margin above 60 degrees.

Bandwidth did not follow RC at slow_cold
   The in-place crossover fell from 316 to 350 MHz at tt to 178 to 197 MHz
   at slow_cold, where RC grows only 1.2 times, and ripple reached 0.65 dB.
   Three causes were found. The reference's gm device had been sized for
   4 uA/um while the pair runs at 0.65 uA/um. The lvt mirrors at L = 0.5 um
   from the ibias diode lost 25 to 40% of their ratio to DIBL (tail over
   reference 8.34 at tt, 6.29 at slow_cold, 9.59 at fast_hot). And the
   reference took more than half of its current from DIBL in its K-side
   device, which moved with supply and temperature. The gm device is now
   42 um at the pair's density, the ibias mirrors are pfet_01v8 at L = 1 um
   with 10 um fingers, the reference has cascodes that hold both of its
   devices at equal Vds with K = 8, and its NMOS mirror and sinks share one
   length. gm1 R now stays within -1.7% and +2.2% of tt, and ripple is
   0.15, 0.18 and 0.20 dB at tt, slow_cold and fast_hot.

Phase margin of the output integrator
   The 1000 um second-stage loads added enough drain capacitance to pull
   integrator 5's in-place margin to 57.8 degrees at tt. A 20% larger nulling
   resistance brought it back to 60.4 degrees.

Nulling devices turned off at the top of the swing
   With tones of exactly 200 mV at the output, runs of the im3 deck at
   slow_cold with the first cut's op-amp read -51.3 dBc, against -67.6 dBc
   with 195 mV tones, and the products stood at every order. The nulling devices (lvt, L = 0.15, gate at VDD) had only
   0.23 V of overdrive at VCM, so the top of each output peak turned them off
   and opened the Miller branch. Linear resistors in their place gave
   -84.6 dBc. The lvt NMOS has about 0.1 V less threshold at L = 0.5 than at
   L = 0.15 (0.70 V against 0.80 V at slow_cold with the source at VCM), so
   the devices are now 4.8/0.5. Their resistance is 740 to 790 Ohm over the
   three corners instead of 540 to 1000 Ohm, and IM3 is -76.7 dBc at
   slow_cold (im3 bench, schematic). The in-place crossover is now 333, 282
   and 404 MHz at tt, slow_cold and fast_hot (stability bench), so GBW times
   the RC factor stays within 4% of tt, but slow_cold sits below the plan's
   300 MHz floor. Ripple there is 0.18 dB.

Fold cascodes in triode at ff, 85 C, 1.62 V
   Ripple read 0.35 dB there (ac bench, schematic, R and C low) against
   0.20 dB at fast_hot. The PMOS fold cascodes were 154 mV into triode,
   because the 1/3 vcp diode is strongly inverted and sat about 1.4 V below
   VDD whatever the supply. A 0.5/1 diode, at the loads' length, makes vcp
   follow the loads' vsg. It leaves the loads 64 mV or more past Vdsat at the
   three corners and the cascodes 15 mV past it in that case, and ripple
   there fell to 0.33 dB. Part of the rest came from the input pair, whose
   vds was 0.25 V with the fold nodes at 0.55 V. A 1.25 um vcn diode lowers
   the fold nodes to 0.27 to 0.48 V over the corners, and ripple in that case
   is now 0.27 dB. The CMFB pair xmcb is still 69 mV into triode there, which
   costs common-mode loop gain only, and that case is not one of the three
   corners.

Bias
----

Reference at the wrong current
   The first cut (K = 4 with 5.3 kOhm) gave 34.7 uA at 5.5 uA/um, because
   the lvt device at L = 0.35 um is close to strong inversion and has
   DIBL, so gm R is about 1.25 and not the textbook 1. K = 6 with the
   filter's own 8 kOhm gives 25.9 uA at 4.15 uA/um.

Start-up bench loaded by the wrong diodes
   The bench loaded each bias output with a 4/1 PMOS diode. The op-amp's own
   reference diode is 50/1 with about 20 pF of mirror gates, so ib1 sat at
   0.38 V instead of 0.69 V at tt. The bench now loads the bias with the five
   op-amps and prints the sinks' saturation margin, which is 288 mV at
   slow_cold and 506 mV at tt.

Start-up bench could not see a missing start-up
   From a 0 V ramp the loop starts by itself, so a bias with its start-up
   removed still passed. The bench runs a third case that holds the
   reference off at full supply, which gives 1.7 pA at slow_cold without
   the start-up device.

Reference current moves with supply
   The first reference moved by about +/-8% (gm by +/-5%) from 1.62 to
   1.98 V through DIBL in the K-side device and channel-length modulation in
   the NMOS mirror. A first try with low-voltage cascodes left 0.08 V of
   margin and spoiled the tracking at slow_cold. The cascodes that now hold
   both reference devices at equal Vds, stacked as copies of the devices
   above them, took the DIBL term out (see the op-amp note above).

A subcircuit parameter named K
   ngspice stopped with a fatal error on a subcircuit parameter named K. It
   is called gm_ratio.

Switch cells
------------

Test tap dead zone at slow_cold
   The first gate (lvt NMOS 10 um, PMOS 20 um) reached 1.26 kOhm near
   VCM + 0.27 V, where both halves are weak. Both widths were tripled,
   giving 423 Ohm at worst.

Band-edge reading of the input tap spread by the isolation resistors
   With mismatch the band-edge ratio of each node to the input tap spread by
   0.05 to 0.07 dB (one sigma, 16 schematic samples at tt) around 0.05 dB at
   the driver's VCM and 0.10 dB at VCM + 0.1 V, and the first full run with the
   drawn op-amp read 0.223 dB on node 5 against the 0.2 dB row. Beyond the
   pin pole the reading goes as 1/R of the tap's isolation resistor, so two
   taps differ by the mismatch of their three narrow 0p35 units (5.3 um2
   each). The units are now res_high_po_1p41, l = 68.25 um (96 um2, the
   same 16 kOhm at tt), and the spread fell to 0.006 to 0.014 dB, worst
   0.120 dB with the extracted op-amp (signoff sim of the taps_edge bench at
   tt, VCM + 0.1 V, 8 samples). The systematic 0.05 dB
   from the input tap's gate working 0.1 V higher stays. The length was
   first set from the kit's sky130.lib.spice tt section, which gives the
   0p35 unit 17.3 kOhm; the continuous models that signoff's decks include
   give it 16.0 kOhm and the 1p41 unit 8% more than the first length meant,
   which moved node 3 on the test pins from 0.23 to 0.36 dB off the datasheet
   at slow_cold. The length is set in the signoff header's models.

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
   The lead resistors were 109 to 189 Ohm (lead3 to lead1 of the filter)
   when this was found, and are 125 to 189 Ohm now, 185 to 280 Ohm for the
   fixed capacitors' leads of Rz_k / 0.675. None can be made from the
   0.35 um unit, whose contact heads alone are about 0.9 kOhm. Each phase-lead resistor is two res_high_po_5p73 units in
   parallel.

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

Operating point of the whole filter
   Newton alone did not find the operating point at tt (gmin stepping
   failed, source stepping passed) and the noise analysis fell back to
   ngspice's transient operating point at tt and fast_hot. The fixtures now
   give a nodeset at VCM for every op-amp input and output, which fixes every
   AC deck and the noise deck at tt. The noise deck at fast_hot still reaches
   its operating point only through the transient fallback under the
   signoff start-up file (ngbehavior=hsa), whatever the iteration and gmin
   options.

Noise analysis lost its operating point with the register in the deck
   At fast_hot, .op and .ac of the noise deck converged by gmin stepping,
   and so did .op with the sparse solver that .noise uses, but .noise
   itself failed gmin and source stepping even from nodesets at the
   converged solution. Without the gate-level register, the same deck
   converged at once. The noise bench now runs the filter core with its
   controls at the cleared register's levels, as the bus and taps benches
   do. The register's outputs are static rails in this bench. DR at
   fast_hot is 67.41 dB on the converged point against 67.41 dB through the
   transient fallback (signoff sim of the noise bench, schematic).

Two-tone and recovery benches drove the inputs at 0 V
   IM3 read -82.6 dBc at tt but -51.8 dBc at slow_cold and -54.2 dBc at
   fast_hot. The benches wrote the driver as ``dc {0.36*vdd} sin(0 ...)``,
   and a transient takes the SIN offset and ignores the dc value, so the
   input common mode was 0 V instead of VCM in the im3 and recovery
   transients. The common mode now comes from a source of its own, and IM3
   is -86.0, -65.9 and -91.5 dBc at tt, slow_cold and fast_hot (signoff sim
   of the im3 bench, schematic).

Two-tone level set by a fixed drive
   The im3 bench drove 0.1 V a tone a side, so at slow_cold each output tone
   was 191 to 199 mV and IM3 read better than it is. The bench now runs a
   short AC at 4 and 5 MHz and sets each drive for 200 mV at the output
   before the transient. Note that ngspice's ``ac lin 2`` gives one point, so
   the sweep has three.

Corner margin after extraction, and the 18 dB setting
   With the extracted op-amp the corner is 9.84, 8.16 and 12.26 MHz at tt,
   slow_cold and fast_hot, 2.0% and 1.9% inside 8.0 and 12.5 MHz, and the
   18 dB setting reads 8.03 MHz and 0.41 dB of ripple at slow_cold and
   0.47 dB at fast_hot (the full sign-off run on a clean clone of commit
   dc31faf). Extraction moved the corner by less than 0.2%, so C_k and the
   lead resistors were not re-centred. The aim of 3% at both ends cannot be
   met by centring: the two locked extremes are 1.503 apart, and 3% at both
   ends needs 12.13 / 8.24 = 1.472. The 18 dB setting is tighter because its
   low input resistance raises op-amp 1's noise gain, which lowers that
   loop's bandwidth and adds excess phase; a part of C1 switched with
   the gain code would give it back, but that is a change of the
   architecture and has not been reviewed, so it is not built.

Op-amp layout
-------------

Devices placed over each other
   The first script placed the generated cells with ``getcell ... parent X Y``
   after ``snap internal``, which also switches Magic's units, so every
   position was read in half-lambda and the devices landed on top of each
   other (extraction found varactors and fingers of 0.05 um). Positions are
   now given in microns, on the 5 nm grid.

Capacitors overlapped their neighbours
   The MIM generator's fixed bounding box leaves out the bottom plate's via
   strip, so the capacitor row packed each strip onto the next plate and
   LVS found cmr shorted to vss. Placement now uses the extent of everything
   a generated cell draws.

Narrow resistor ends left open
   The res_high_po generator draws no metal1 on the 0.35 um ends (the
   1.41 um ends get a row of mcon), so the first LVS found the ends of
   xrsnp, xrsnn and xrref unconnected. The script adds three mcon on each
   end that has none.

Snaked resistors extracted off length
   Magic extracts a generated snake a little shorter or longer than its
   segments add up to: 212.45 um for the 215 um sense resistor in eight
   segments, 103.63 for 107.4 in four, 86.61 for 88.2 and 52.87 for 52.6,
   and LVS holds sizes to 1%. The script extracts each snake on its own and
   scales the segment length until the extracted length is within 0.2% of
   the table's (214.99, 107.46, 88.21 and 52.67 um now).

Guard-ring contacts on two sides clash
   With the generator's ring vias on the top and on the sides
   (``viagt``, ``viagl``, ``viagr``), the mcon rows meet at the corners
   0.09 um apart and KLayout reports ct.2 inside the generated cell. The
   rings stay on local interconnect, and the script puts its own mcon and
   via where a net reaches a ring.

Shared guard rings left slivers
   Abutting the input-pair instances so that neighbours share one ring side
   gave metal1 slivers under 0.14 um and mcon spacing errors at every shared
   corner. The instances of each matched pair now keep their own rings 1.6 um
   apart, and one painted n-well under the row joins their wells (tail for
   the input pair, ctail for the CMFB pair).

Two gate-contact rows on short nfets
   For nf above 1 and L under 0.26 um the generator alternates the gate
   contacts between top and bottom, so each such device gets two gate
   straps. xmdb (nf 2) is too narrow for two gate stubs and is drawn as two
   single-finger instances.

Transient of the extracted op-amp stopped at tt
   With the extracted netlist, gmin stepping failed at every operating point
   of the opamp_loop bench at tt and the first transient step collapsed
   (timestep too small at 5e-18 s), although the operating point found by
   source stepping equals the schematic's within 5 mV. The same deck without
   the wiring capacitors or without the dummies failed the same way, and
   with KLU it runs. The op-amp's configuration sets ``options = "klu"``,
   which is safe there because it has no noise analysis.

Phase margin lost to wiring
   The first routed layout carried 2.76 pF of wiring capacitance, and in the
   opamp_loop bench its worst differential phase margin fell from 66.4, 57.6
   and 59.3 degrees on the schematic to 57.5, 48.7 and 51.9 on the extracted
   layout at tt, slow_cold and fast_hot. Every net then ran out to a trunk in
   the side margins, so the fold nodes fp and fn (96 fF), the Miller nodes xp
   and xn (88 fF) and the nulling nodes zp and zn (58 fF) carried long tracks.
   Nets that are not ports now get a metal4 trunk beside their own stubs,
   which brought the wiring to 2.39 pF (fp 74 fF, xp 67 fF, zp 39 fF) and the
   margin to 58.4, 51.1 and 52.5 degrees (signoff run of the op-amp's
   configuration). Most of what is left sits inside the devices, for example
   the source and drain metal1 of the 1000 um output PMOS give outp about
   240 fF. In place in the filter the margin at tt falls from 60.4 degrees on
   the schematic to 52.1, and at fast_hot from 53.9 to 46.5 against the
   limit of 45 (signoff sim of the stability bench with the extracted
   op-amp). After the nulling devices went to L = 0.5 um the in-place margin
   with the extracted op-amp is 52.0, 55.2 and 47.0 degrees at tt, slow_cold
   and fast_hot (signoff sim of the stability bench, extracted op-amp).

Transients of the whole filter are eight times slower when extracted
   The extracted op-amp had 403 MOS devices against 32 in the schematic,
   because every finger of a generated device is written as a device of its
   own, and 370 wiring capacitors. Five of them made the function transient at
   tt take 11.7 minutes of one core against about 1.5 on the schematic
   (signoff sim of the function bench), so a whole sign-off run now takes
   well over the 30 minutes that CI aims at. The fingers must not be merged
   with ngspice's m, since the kit's mismatch term scales with
   1/sqrt(w l mult) of one instance, and m would give sixteen fingers one draw
   of a single finger's spread. ``make extract`` now writes the filter's
   netlist from signoff's extraction with the parallel fingers of each device
   merged into one instance in the schematic's form (w the fingers' total, nf
   their count, ad, as, pd and ps their totals), keeping every extracted
   capacitor (scripts/merge_fingers.py); signoff matches it against the
   schematic before the benches use it. At tt the function transient took
   144 s against 11.7 minutes and gave -0.0743 dB against -0.074; the ac bench
   gave 9.838 MHz and 0.201 dB against 9.84 MHz and 0.20 dB finger by finger,
   and the stability bench 51.8 and 54.7 degrees against 52.0 and 54.9 (signoff
   sim of each bench at tt; the tap resistors had changed between the two
   stability runs).

Headroom read on the layout's dummies
   The first full run with the drawn op-amp read -59.5 mV of saturation margin
   at fast_hot and -33 to -60 mV at every corner. The worst devices were the
   input pair's dummies (gate, drain and source on tail), which the headroom
   bench took from the extracted netlist as op-amp devices; they carry no
   current and sit at vds = 0. The bench now leaves out a device with drain,
   gate and source on one net, which the schematic never has. With the
   extracted op-amp the margin is then 69.2, 63.4 and 53.8 mV at tt, slow_cold
   and fast_hot (signoff sim of the headroom bench, op-amp extracted finger by
   finger), the worst device the CMFB pair's sensing half xmcb.

Metal3 pads too close to the MIM plates
   The first metal4 trunks landed in the capacitor channel 0.4 um above the
   plates, under the 1.34 um that capm.11 asks between a MIM plate and
   unrelated metal3. The capacitor row now starts 1.6 um below its channel.

Corner crossings
----------------

The notes below come from the crossings run recorded in the corner crossings
record (``make crossings`` at commit 1045de4, with the extracted op-amp in all
five positions). None of the op-amp's misses
is fixed yet; each stands in the pending list under ``crossings``.

Corner outside the window at the RC extremes
   The untrimmed corner follows one filter unit's RC product to within 0.3% at
   every crossing, so it reaches 7.21 MHz with ff devices, R and C high at 85 C
   and 13.87 MHz with ss devices, R and C low at -40 C. Note that ss lowers
   res_high_po and ff raises it, through the poly width, so these two are the
   extremes and not ss_hot and ff_cold. No sizing holds 8.0 to 12.5 MHz over
   that spread, and the replica-RC loop is the fix.

Phase margin of 30.3 degrees at ss with R and C low, 85 C and 1.62 V
   Op-amp 5 in the 5 MHz setting falls to 30.3 degrees at ss_rclow_hot_1v62
   and to 41 to 44 degrees at ss_rclow_cold, ss_rclow_hot_1v98 and
   ff_cold_1v98, with in-place crossovers of 360 to 452 MHz against about
   300 MHz at tt. The constant-gm bias follows the low R and the Miller
   capacitors the low C, so the crossover rises as 1/RC by design, but the
   second stage's pole (its gm over the output load) does not rise with it,
   least of all with ss devices at 1.62 V. On the schematic the same case
   read 35.1 degrees, so the drawn op-amp's wiring takes about 5 degrees
   there. A Miller capacitor that follows C less, or more second-stage
   current, would give the margin back at the cost of GBW at the slow end.

CMFB pair out of saturation at ff, 85 C and 1.62 V
   xmcb, the CMFB error amplifier's device on the sense side, is 68 mV out of
   saturation at ff_hot_1v62 and 55 mV at ff_rchigh_hot_1v62, with the input
   common mode 0.1 V above VCM. It costs common-mode loop gain; the
   common-mode margin there stays 58.7 and 63.5 degrees.

Cascode bias source at ss with R and C low, 85 C and 1.62 V
   xmcps, the nfet_01v8 that draws the vcp diode's current, keeps 12 mV at
   ss_rclow_hot_1v62, where the reference current is highest. A wider vcp
   diode, or xmcps longer and wider, would give back the margin.

Fold loads at ff with R and C high
   xmplp and xmpln keep 35 to 44 mV at ff_rchigh_cold (both supplies) and
   ff_rchigh_hot_1v98, where the high R lowers the bias current and with it
   the loads' degeneration drop less than their vsg.

Model
-----

The model bench (``python3 -m ola.model_bench``) simulates one filter resistor
unit, one lead resistor unit and one MIM unit, the five op-amps open loop in
their in-place loads with their own .noise, and the whole filter's AC, all at
the corner being run. Each op-amp is fitted as two poles that meet its DC gain
and its response at 10 MHz, and its input noise as a white level with a 1/f
corner. With those figures the model's -3 dB corner is within 0.29, 0.35 and
0.28% of the transistors' at tt, slow_cold and fast_hot (``signoff sim
signoff/ola_leapfrog.toml model --corner tt,slow_cold,fast_hot`` at commit
28cc3dc, extracted op-amp). The model puts the dynamic range at 67.23 dB at
tt, against 67.35 dB from the noise bench.

Lead resistors against a slow op-amp
   With the schematic op-amp's Miller capacitors doubled, the fitted GBW at
   tt fell from 366 to 189 MHz. The transistors' corner moved by only -0.11%,
   but the ripple rose from 0.15 to 1.41 dB, because the lead resistors are
   sized for the normal crossover and now lead too much. The model with the
   GBW halved gives 1.44 dB. ``tests/test_model.py`` holds both figures.

Bias degeneration of two units
   The planted fault fault_circuit_model builds the bias degeneration of two
   units instead of three. The model bench then fits 230, 187 and 291 MHz of
   GBW at tt, slow_cold and fast_hot (340, 283 and 419 MHz as built), the ac
   bench reads 0.99, 0.97 and 1.05 dB of ripple, and the model still agrees
   on the corner within 0.43% (``signoff sim`` of the model and ac benches
   on a patched copy, extracted op-amp). So a low-GBW die is seen as ripple, not as a
   corner shift.

Tester's fit lost its bandwidth scaling
   When the model gained one fitted amplifier for each op-amp, the fault
   localisation still scaled a die's RC product with ``dataclasses.replace``
   on the old single GBW field. The new amplifiers were copied unchanged, so
   the die's capacitors moved and its op-amps did not, and 13 localisation
   tests failed. ``at_rc_factor`` now scales every amplifier's GBW by 1/factor.

Taps sweep without its 1 MHz point
   To give the datasheet's 3 MHz column, the taps bench first swept
   ``ac dec 40 100k 4meg``. ngspice spreads a decade sweep's points so that
   the last one falls on the stop frequency, so 1 MHz was no longer a point,
   and tap_transfer and tap_ratio gave no value in a full run. The bench
   now sweeps whole decades, 100 kHz to 10 MHz, and 3 MHz is interpolated
   for the datasheet.

18 dB at slow_cold in the model
   The model records first put the 18 dB corner at slow_cold at 8.000 MHz,
   on the window's edge, where the transistors read 8.031 MHz (full sign-off
   run at commit c4b8bed). The model then took each gain string at the
   design's value moved by the resistor factor, while the string's switch
   is slower at slow_cold, and its passband read 0.15 dB high there. With
   the model bench measuring each string and the test path at the corner,
   the model gives 8.003 MHz and a passband within 0.03 dB of the
   transistors'. The setting has less than 1% of margin on either.

Register layout
---------------

The register goes through the stock OpenROAD flow on sky130hd (``make flow``,
configuration and constraints in ``flow/ola_testreg/``). With the three fixes
below, ``make flow-figures`` on a copy of commit 275ba8d with the present
timing script gives these figures from OpenSTA on the routed layout, with
parasitics extracted by OpenRCX with the kit's max rules at slow and its min
rules at fast, and a 5% derate:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Worst setup slack, slow and fast
     - 2.308 ns (bw_sel to bw5)
   * - Worst hold slack, slow and fast
     - 0.195 ns
   * - Routing, antenna and DRC violations
     - 0

Timing script stopped at its first report
   The script asked ``report_worst_slack`` for one corner at a time, and this
   OpenSTA has no ``-corner`` option there (STA-0562), so the bench exited
   with no figures. The worst slack now comes from one ``report_worst_slack``
   over both corners, and each corner's paths from ``report_checks -corner``.

Slow corner taken from the hot view
   The first runs timed the slow corner at ss, 100 C, 1.60 V. At 1.60 V the
   sky130_fd_sc_hd cells are slower cold, and the same routed layout had less
   setup slack at ss, -40 C, 1.60 V on its worst output paths. The flow now
   repairs and times at that view, which is also the specification's
   slow_cold temperature.

Parasitics scaled in place of the kit's rules
   The timing script first extracted once with the flow's nominal rules and
   scaled every resistance and capacitance by 1.11 for slow and 0.89 for
   fast, a guess at the kit's corners. The kit has its own max and min
   OpenRCX rules in libs.tech/openlane, so the script now extracts with each.
   Their capacitances lie about 11% either side, and the slacks moved by 1 ps
   (2.309 and 0.194 ns with the scaling).

Op-amp layout on the fold nodes
-------------------------------

The op-amp was redrawn so that the fold nodes carry the junction that the
schematic assumes and every pair has the same wiring on both sides. The input
pair, the folding sinks, the NMOS and PMOS cascodes and the output devices now
have their sources on the outer columns of each instance, so that fp and fn
take the inner drain columns of the pair and the sinks, and xp and xn those of
both cascodes. The sinks and cascodes sit directly under
the input pair, with the output devices beside them, and the CMFB pair moved
below them, so fp and fn run across three neighbouring rows instead of four
rows that straddled the CMFB.

A pair that is split into several instances is drawn so that both halves share
one centroid and every n-side instance is the mirror image of a p-side one. In
one row this takes four instances a side in the order N P P N P N N P, which
the input pair uses with a dummy at each end. With two instances a side it
takes two rows, p then n in the first and n then p in the second: the sinks,
the NMOS cascodes, the output devices, the fold loads and the CMFB pair are
drawn that way. The output PMOS loads, the PMOS cascodes, the nulling devices
and the matched resistors and capacitors are one instance a side (two for the
output loads), mirrored about the block's centre line.

Each row's channel orders its metal2 tracks so that the list reads the same
backwards with p and n exchanged, with the nets that have no twin in the
middle, so each net of a pair has the mirror image of its twin's neighbours
and no p track runs beside its own n track. The metal4 trunks of the twins sit
at mirrored positions, and all local trunks keep 3 um apart. The twins are
taken from one table of matched devices in the script, net by net.

``scripts/placement_check.py`` reads the row table from the script's text and
checks, for every matched group, the shared centroid and the mirror images,
and the dummies at both ends of the input-pair and CMFB rows. The positions are
kept as exact sums of the instances' widths and gaps, so a pass holds whatever
the generators draw. ``make test`` runs it, with a planted swap of two input-pair
instances that LVS accepts and the check must refuse.
``scripts/net_capacitance.py`` gives the figures below from the extracted
netlist. The block is now 209 by 260 um (it was 209 by 203), with 409 MOS
fingers in the extraction, 20 of them dummies (403 and 14 before).

.. list-table:: Drawn op-amp before and after, extracted netlist (capacitance only)
   :header-rows: 1

   * - Figure
     - Schematic
     - Before (a406dc0)
     - After (ea94c7a)
   * - xm1p and xm1n ad, um2
     - 23.2
     - 34.8
     - 23.2
   * - xm1p and xm1n as, um2
     - 26.1
     - 23.2
     - 34.8
   * - Junction on fp and fn (pair and sink drains, cascode source), um2
     - 37.4
     - 49.3
     - 38.9
   * - Wiring on fp / fn, fF
     -
     - 74.1 / 69.8
     - 62.9 / 61.3
   * - Wiring on inp / inn, fF
     -
     - 30.9 / 29.0
     - 30.4 / 29.8
   * - Wiring on outp / outn, fF
     -
     - 242.0 / 227.3
     - 248.7 / 248.3
   * - Wiring on xp / xn, fF
     -
     - 67.2 / 61.9
     - 76.4 / 75.0
   * - Wiring on up / un, fF
     -
     - 17.5 / 14.9
     - 25.5 / 21.9
   * - Coupling inn to fp / inp to fn, fF
     -
     - 3.05 / 0.17
     - 0.29 / 0.26
   * - All wiring capacitors, pF
     -
     - 2.39
     - 2.60

.. list-table:: Loop figures at tt before and after, extracted op-amp
   :header-rows: 1

   * - Run
     - Figure
     - Before (a406dc0)
     - After (ea94c7a)
   * - opamp_loop, light load (signoff sim of the op-amp's configuration)
     - Phase margin, GBW
     - 58.51 deg, 284.2 MHz
     - 59.58 deg, 284.3 MHz
   * - opamp_loop, heavy load
     - Phase margin, GBW
     - 70.30 deg, 339.4 MHz
     - 71.40 deg, 341.2 MHz
   * - opamp_loop
     - Common-mode phase margin
     - 60.50 deg
     - 60.25 deg
   * - stability, in the filter (signoff sim of the filter's configuration)
     - Phase margin, GBW
     - 51.99 deg, 297.2 MHz
     - 53.05 deg, 298.3 MHz
   * - stability, in the filter
     - Common-mode phase margin
     - 54.78 deg
     - 53.12 deg

At the other two corners the differential margin also gained about one degree,
and the common-mode margin in the filter lost up to 1.5 degrees. The before
column comes from a copy of commit a406dc0 with its own layout and extraction.

.. list-table:: Phase margins at slow_cold and fast_hot, extracted op-amp
   :header-rows: 1

   * - Run
     - Corner
     - Before (a406dc0)
     - After (ea94c7a)
   * - opamp_loop, differential / common-mode
     - slow_cold
     - 58.88 / 64.24 deg
     - 59.94 / 63.77 deg
   * - opamp_loop, differential / common-mode
     - fast_hot
     - 54.61 / 55.90 deg
     - 55.67 / 55.82 deg
   * - stability in the filter, differential / common-mode
     - slow_cold
     - 55.07 / 54.88 deg
     - 56.14 / 53.34 deg
   * - stability in the filter, differential / common-mode
     - fast_hot
     - 47.13 / 55.38 deg
     - 48.20 / 53.80 deg

At every corner the differential margin gained about one degree, much less
than the 7 degrees that all the wiring costs at tt. Most of the 63 fF left on fp couples to the other terminals of
the devices on fp (tail 22.5 fF, inp 9.7 fF, ssp 7.6 fF and xp 6.2 fF), whose
columns run beside fp's inside each device, so the placement moves it little.
The xp and xn nodes gained 9 and 13 fF, which we put down to the taller block:
their trunks run from the PMOS cascodes in the third row to the Miller
capacitors in the bottom row. The fold loads are drawn as single fingers,
which doubles their drain junction on up and un (6.38 against 3.19 um2), and
the cascodes' split sources give fp 8.7 um2 against the schematic's 7.25.

The common-mode margin in the filter fell by 1.7 degrees at tt. The sink gates
on cmg are now four instances in two rows, and cmg carries 63.9 fF against
45.0 fF (27.6 fF of it to vss and sdb, against 16.1 fF). With the two
single-finger CMFB diodes side by side in the bias row instead of at its ends,
a trial on a copy of commit ea94c7a brought cmg to 55 fF and the in-place
common-mode margin to 53.89 degrees, but fp rose by 1.8 fF and the
differential margin fell to 52.74 degrees (signoff sim of the stability bench
at tt), so the diodes stay at the ends.

The nulling devices have no shared centroid. Drawn as two half-width fingers a
side, p then n in one output row and n then p in the other, they passed LVS in
a trial extraction of commit 051de19's script, but zp rose from 37 to 53 fF,
because zp then runs from the output rows to the capacitors. They stay one
instance a side in the bias row, mirrored about the centre line.

Finger merge stopped at a scaled perimeter
   The first extraction of the new rows wrote a dummy's source perimeter as
   ``ps=1.15248k`` (the dummies on tail take the whole tail diffusion), and
   ``scripts/merge_fingers.py`` stopped on it. The merge now reads SPICE
   scale suffixes.

Capacitor row moved up shorted the trunks
   With the MIM capacitors moved under the output devices to shorten xp, LVS
   found extra gates and drains on outp and outn. A local metal4 trunk runs
   from its net's top row to its lowest, so the trunks of the rows below
   crossed the capacitors' metal4. The capacitors stay in the bottom row.

Twin tracks side by side
   The first mirrored channels put the most sensitive pair in the middle,
   which put xp beside xn (3.7 fF, which counts twice on the differential
   signal). The nets without a twin now go in the middle.

Trunks of single nets beside one twin
   Local trunks at the 1 um pitch let the ctail trunk run beside fp's and not
   fn's (3.2 against 0.2 fF), and xp coupled 6.9 fF to spp with trunks 2 um
   apart. Trunks now keep 3 um apart, and fp and fn couple 0.75 and 0.82 fF
   to ctail, xp 0.19 fF to spp.

Output devices in eight pieces
   Drawing each output device as four two-finger instances in a row of its
   own (N P P N P N N P) gave xp eight gate stubs and a fifth channel, and xp
   rose to 85 fF. As two four-finger instances a side in the sink and cascode
   rows, next to the cascode drains that drive them, xp is 76 fF.

Model ripple
------------

The model's -3 dB corner agreed with the transistors' within 0.3%, but its
ripple read low: 0.162, 0.166 and 0.192 dB against 0.201, 0.171 and 0.286 dB
on the transistors at tt, slow_cold and fast_hot (model bench at commit
a406dc0, extracted op-amp). The row on the corner could not show it, so the
model bench now prints the transistors' ripple beside the model's, and row
model_ripple_agreement holds the two within 0.01 dB.

Summing nodes without the op-amp's input
   The model put only the 15 fF wire estimate on each summing node. A
   capacitance there adds phase lag to its integrator much as a slower
   op-amp does, so the ripple peaks grow. The blocks deck of the model bench
   now measures, at the corner, each op-amp's differential input in place as
   a capacitance a side, one switched-off capacitor bank of each integrator
   and the gain bank at each code, all from their AC currents at 10 MHz, and
   the bank switch's on resistance across its own terminals. The model adds
   them to the wire on each summing node and puts the measured switch in the
   bank branch.

.. list-table::
   :header-rows: 1

   * - Figure (model bench, extracted op-amp, commit 81b21bc)
     - tt
     - slow_cold
     - fast_hot
   * - Op-amp input, a side (fF)
     - 195.8
     - 172.0
     - 230.5
   * - Capacitor bank switched off, a side (fF)
     - 23.7
     - 25.2
     - 22.3
   * - Gain bank at 0 dB, a side (fF)
     - 54.7
     - 57.6
     - 51.1
   * - Bank switch on (Ohm)
     - 29.3
     - 38.5
     - 25.2
   * - Ripple, transistors (dB)
     - 0.201
     - 0.171
     - 0.286
   * - Ripple, model (dB)
     - 0.202
     - 0.169
     - 0.288
   * - Ripple, model without the op-amp inputs (dB)
     - 0.167
     - 0.160
     - 0.198

The schematic op-amp reads 158.3 fF a side at tt, so the drawn layout's
wiring adds about 37 fF. The -3 dB corner error fell from 0.29% to 0.01% at
tt. With the op-amps' Miller capacitors doubled on the schematic (model
bench at tt with ``--schematic`` on a copy with xccp and xccn repeated), the
transistors read 1.411 dB of ripple and the model 1.413 dB, where the model
without the op-amp inputs gave 1.273 dB. ``tests/test_model.py`` holds both
cases at 0.01 dB. At 18 dB the model records at commit 54d455f give 0.429,
0.406 and 0.482 dB at tt, slow_cold and fast_hot, against 0.428, 0.412 and
0.474 dB from the last full sign-off run (commit baff3e3). The model had
given 0.424, 0.444 and 0.401 dB.

Bias degeneration of two units in the model
   The planted fault fault_circuit_model was held only to the transistors'
   ripple. Run on a patched copy of commit bb94ddc (extracted op-amp), the
   model bench gives the model's own
   ripple as 0.996, 0.973 and 1.059 dB at tt, slow_cold and fast_hot
   (transistors 0.992, 0.970 and 1.050 dB), past the specification's 0.5 dB
   at every corner, so a second fault entry holds the same patch to row
   model_ripple.

Localisation tolerance from three dies
   The tester's tolerance of 2% came from the nominal die at three corners.
   With 240 mismatch samples of the healthy die at slow_cold (``signoff sim
   signoff/ola_leapfrog.toml taps_tester --corner slow_cold --samples 240
   --seed 11``, extracted op-amp, about 19 minutes on two cores, rerun by
   ``make locate`` at commit 161afb8), the worst reading was 2.25% off on
   average, with a sigma of 0.66% and 4.19% at most, so 143 of the 240
   healthy dies would have been called faulty. The largest residual lay in
   integrator 1's equation in 190 of them. The tolerance is now 5%, and none
   of the samples reaches it.

Planted slips inside the new tolerance
   At 5% two of the five planted slips of ``make locate`` (commit 161afb8)
   pass: the lead
   resistor typed ten times too large in integrator 3 and the MIM unit left
   out in integrator 4 read 2.76 and 4.96% off at tt, where 2% caught them.
   On model dies, a fifth more or less capacitance in integrator 1 or 5
   moves the readings by only 3.3 to 4.4%, and the four tests of those
   cases stay in as listed misses. A verdict on the residuals would not
   save integrator 3's slip either, since its residual of 1.74% lies just
   above the healthy samples' largest, 1.50%. Made again at commit b1cf0bf,
   with the trim arrays and integrator 3's lead at 125 Ohm, the same two
   slips pass, at 3.16 and 3.33%; their residuals, 2.01 and 2.30%, lie above
   the 240 healthy samples' largest, 1.45%. Whether a second test on the
   residuals would hold over more dies was not worked out. No fix yet.

Op-amp over the corner crossings
--------------------------------

The op-amp was reworked so that the stability and headroom rows hold at the
thirteen crossings as well as at the three corners, in both settings, with
the integrating capacitors at their drawn value and at 1.46 times it, the top
of the tuning range. Every figure in this section comes from the schematic,
from ``signoff sim`` with a configuration that drops the drawn op-amp and adds
the crossings as scripts/crossings.py writes them. The figures before the
rework are from commit a406dc0 and those after it from commit e981964.

The tuning codes do not exist yet, so the bench parameter ``cscale`` stands in
for them. It multiplies every integrating capacitor and its 5 MHz copy and
divides their lead resistors, and the fixtures set it to 1. The stability
bench takes it as ``python3 -m ola.stability --scale 1.46``. The capacitor
side is scaled through the kit's MIM edge bias, so the capacitance and not
only the drawn area goes up by the factor.

Nulling resistance followed the supply and temperature
   With their gate on VDD, xmzp and xmzn ran from 420 Ohm at ff_cold_1v98 to
   1290 Ohm at ss_rclow_hot_1v62, while 1/gm2 stayed between 113 and 166 Ohm
   (operating point of the headroom bench's deck with the input at VCM).
   Above the zero, the first stage's gain flattens near gm1 (Rz - 1/gm2), and
   where that product passed one the crossover ran out to 855 MHz. The
   stability bench read 34.9 degrees at ss_rclow_hot_1v62 (op-amp 3, 5 MHz
   setting) against 60.4 degrees at tt. The gate of each nulling device now
   comes from a diode-connected lvt copy (xmzrp, xmzrn) whose source is on the
   same output and which draws 10 uA from the ibias mirror (xmzbp, xmzbn). The
   nulling device and its copy share the threshold and body effect, so the
   nulling overdrive is the copy's, which follows the output stage's. The
   product gm1 (Rz - 1/gm2) now stays between 0.75 and 1.03 at all sixteen
   corners, against 0.35 to 1.72 before.

Fold pole close to the crossover at low RC
   With the nulling fixed, op-amp 5 kept only 49.8 degrees at
   ss_rclow_cold_1v98 with cscale at 1.46, at a crossover of 463 MHz. The
   fold nodes carry the pair's and the sinks' drains and the cascodes'
   sources, and their pole does not move with RC. The NMOS cascodes run in
   weak inversion, where gm hardly depends on width, so going from 40/0.4 to
   24/0.3 took capacitance off the fold nodes at little cost in gm. That case
   now reads 54.9 degrees. The fold nodes sit a little lower, and the sinks
   keep 54 mV at ff_rchigh_cold_1v98.

CMFB pair in triode at ff and 1.62 V
   xmcb was 69 mV into triode at ff_hot_1v62. Its source follows VCM plus
   the lvt threshold, which is only about 0.13 V at ff and 85 C, while its
   drain sits near 0.75 V on the sink diode. The pair's n-well is now on VDD,
   and the pair is 68.4/0.5 in place of 48/0.35 (the same W/L), because the
   lvt PMOS threshold rises with length. Together they raise the source by
   about 0.2 V at ff_hot_1v62. The current source xmcmt keeps its margin at
   slow_cold, where the pair's source is highest, and the CMFB pair no
   longer shows among the three smallest margins at any corner.

vcp did not follow the fold loads
   The 0.5/1 vcp diode ran at 36 times the loads' current density, with 0.5
   to 1 V of overdrive. Its vsg grew with ibias, so at low R vcp fell and
   left xmcps 12 mV and the cascodes xmpcp and xmpcn 16 to 20 mV at the hot
   1.62 V crossings. The diode is now 2/1, at 4.4 times the loads' density,
   and sits under its own res_high_po (xrcp), which drops the loads' IR plus
   about 70 mV. vcp now tracks the loads' source and vsg, and the loads and
   cascodes share what room there is.

Fold loads out of room at ff with high R
   xmplp and xmpln had 35 to 44 mV at ff_rchigh_cold and ff_rchigh_hot_1v98.
   Their overdrive was 0.36 V, set by a 22/1 device at 50 to 66 uA, so their
   vdsat took most of the room between the source resistor and the cascode.
   They are now 44/1 with their diode xmpd at 16/1, so the current is
   unchanged and vdsat falls by about 90 mV.

Nulling device at the top of the swing
   The headroom bench used to leave out every device with its gate on a
   supply, which was exactly the nulling device. It now also drives the
   filter so that each op-amp output sits 0.25 V above VCM and judges the
   nulling device's vgs - vth there. With the replica at L = 0.5 and 5 uA,
   slow_cold read 41 mV, because the replica's current source runs out of
   room at the top of the swing at 1.62 V and the gate cannot pass VDD. The
   nulling device and replica are now at L = 0.8, where the lvt threshold is
   about 20 mV lower, and the replica's current is 10 uA, so its source stays
   nearer VDD. slow_cold now reads 53 mV. A length of 1 um gave more but
   cost 2 to 3 degrees of margin through the larger device.

The devices that changed, per op-amp, are listed below. Five devices were
added (four MOS and one resistor), and no device was removed.

.. list-table:: Devices added or changed in ola_opamp
   :header-rows: 1

   * - Device
     - Before
     - After
   * - xmzp, xmzn
     - nfet_01v8_lvt 4.8/0.5, gate on vdd
     - nfet_01v8_lvt 23.6/0.8, nf 2, gate on vzp (vzn), drain zp (zn), source outp (outn), body vss
   * - xmzrp, xmzrn
     - (new)
     - nfet_01v8_lvt 2/0.8, drain and gate vzp (vzn), source outp (outn), body vss
   * - xmzbp, xmzbn
     - (new)
     - pfet_01v8 20/1, nf 2, drain vzp (vzn), gate ibias, source and n-well vdd
   * - xrcp
     - (new)
     - res_high_po_1p41, l = 122, vdd to scp, body vss
   * - xmcpd
     - pfet_01v8_lvt 0.5/1, source vdd
     - pfet_01v8_lvt 2/1, source scp, n-well vdd
   * - xmplp, xmpln
     - pfet_01v8_lvt 22/1, nf 2
     - pfet_01v8_lvt 44/1, nf 4
   * - xmpd
     - pfet_01v8_lvt 8/1
     - pfet_01v8_lvt 16/1, nf 2
   * - xmcb, xmca
     - pfet_01v8_lvt 48/0.35, nf 6, n-well on ctail
     - pfet_01v8_lvt 68.4/0.5, nf 6, n-well on vdd
   * - xmncp, xmncn
     - nfet_01v8 40/0.4, nf 8
     - nfet_01v8 24/0.3, nf 8

.. list-table:: Phase margins and headroom after the rework (schematic, commit e981964)
   :header-rows: 1

   * - Corner
     - PM, cscale 1 (deg)
     - PM, cscale 1.46 (deg)
     - CM PM, 1 / 1.46 (deg)
     - Headroom (mV)
   * - tt
     - 64.3 (op-amp 5, 5 MHz setting)
     - 64.3 (op-amp 5, 5 MHz setting)
     - 63.3 / 63.3
     - 93 (xmpln, input CM +0.1 V)
   * - slow_cold
     - 67.0 (op-amp 5, 5 MHz setting)
     - 67.1 (op-amp 5, 5 MHz setting)
     - 63.2 / 63.2
     - 53 (xmzn, output VCM + 0.25 V)
   * - fast_hot
     - 58.7 (op-amp 5, 5 MHz setting)
     - 58.4 (op-amp 5, 5 MHz setting)
     - 62.6 / 62.6
     - 72 (bias xmc1, input CM +0.1 V)
   * - ss_hot_1v62
     - 67.8 (op-amp 5, 5 MHz setting)
     - 67.8 (op-amp 5, 5 MHz setting)
     - 65.9 / 65.9
     - 81 (xmpln, input CM +0.1 V)
   * - ss_hot_1v98
     - 67.6 (op-amp 5, 5 MHz setting)
     - 67.6 (op-amp 5, 5 MHz setting)
     - 66.3 / 66.3
     - 101 (xmpln, input CM +0.1 V)
   * - ff_cold_1v62
     - 59.5 (op-amp 5, 5 MHz setting)
     - 59.4 (op-amp 5, 5 MHz setting)
     - 59.1 / 59.1
     - 79 (xmzn, output VCM + 0.25 V)
   * - ff_cold_1v98
     - 59.2 (op-amp 5, 5 MHz setting)
     - 59.1 (op-amp 5, 5 MHz setting)
     - 59.3 / 59.3
     - 91 (xmsn, input CM -0.1 V)
   * - ff_hot_1v62
     - 59.1 (op-amp 5, 5 MHz setting)
     - 58.9 (op-amp 5, 5 MHz setting)
     - 62.8 / 62.8
     - 64 (xmpcn, input CM +0.1 V)
   * - ss_rclow_cold_1v62
     - 55.3 (op-amp 5, 5 MHz setting)
     - 55.2 (op-amp 5, 5 MHz setting)
     - 56.7 / 56.7
     - 57 (xmzn, output VCM + 0.25 V)
   * - ss_rclow_cold_1v98
     - 55.0 (op-amp 5, 5 MHz setting)
     - 54.9 (op-amp 5, 5 MHz setting)
     - 57.0 / 57.0
     - 86 (xmpln, input CM +0.1 V)
   * - ss_rclow_hot_1v62
     - 55.0 (op-amp 5, 5 MHz setting)
     - 54.7 (op-amp 5, 5 MHz setting)
     - 59.4 / 59.4
     - 75 (xmpln, input CM +0.1 V)
   * - ss_rclow_hot_1v98
     - 54.7 (op-amp 5, 5 MHz setting)
     - 54.5 (op-amp 5, 5 MHz setting)
     - 59.7 / 59.7
     - 102 (xmpln, input CM +0.1 V)
   * - ff_rchigh_cold_1v62
     - 71.0 (op-amp 5, 5 MHz setting)
     - 71.1 (op-amp 5, 5 MHz setting)
     - 64.7 / 64.7
     - 56 (xmsn, input CM -0.1 V)
   * - ff_rchigh_cold_1v98
     - 70.9 (op-amp 5, 5 MHz setting)
     - 71.0 (op-amp 5, 5 MHz setting)
     - 64.9 / 64.9
     - 54 (xmsn, input CM +0.1 V)
   * - ff_rchigh_hot_1v62
     - 71.5 (op-amp 5, 5 MHz setting)
     - 71.6 (op-amp 5, 5 MHz setting)
     - 68.2 / 68.2
     - 62 (bias xmc1, input CM +0.1 V)
   * - ff_rchigh_hot_1v98
     - 71.3 (op-amp 5, 5 MHz setting)
     - 71.4 (op-amp 5, 5 MHz setting)
     - 68.3 / 68.3
     - 63 (bias xmc1, input CM +0.1 V)

Op-amp 5 in the 5 MHz setting sets the phase margin at every corner, and the
RC-low crossings are the worst, at 54.5 degrees with cscale at 1.46
(ss_rclow_hot_1v98, 456 MHz). cscale moves the smallest margin at any corner
by 0.3 degree at most, because the leads fall as the capacitors rise. The largest crossover shift
between the settings is 9.8% (fast_hot, cscale 1). The smallest headroom
margins are the nulling devices at the top of the swing at slow_cold (53 mV)
and the sinks at ff_rchigh_cold_1v98 (54 mV), and the layout should keep
wiring off the fold nodes, where the drawn op-amp lost about half its margin.

The rows at the three corners, on the schematic at commit e981964, read as
follows. Power is 13.69 mW at tt (power bench), dynamic range 67.37, 68.39
and 67.40 dB (noise bench), ripple 0.150, 0.177 and 0.175 dB with f3db at
9.82, 8.14 and 12.23 MHz (ac bench), and IM3 -91.6, -81.8 and -95.1 dBc (im3
bench), at tt, slow_cold and fast_hot. At 18 dB and slow_cold the corner is
8.023 MHz and the ripple 0.444 dB, against 8.025 MHz and 0.442 dB before the
rework (ac18 bench, commit a406dc0), so the change leaves the 18 dB setting's
small margin where it was. The model bench agrees with the transistors to
0.23, 0.32 and 0.21% at the three corners. The bus, gains, gains_bus,
recovery, testmode, taps, taps_edge and block rows also hold there, the
closest being the tap transfer at 0.335 dB (taps bench, slow_cold).

Common-mode margin lost in the extraction
   With the reworked op-amp drawn and extracted, the common-mode loop of
   op-amp 5 read 42.5 degrees at ss_rclow_cold_1v62 against 56.7 on the
   schematic, and 50.6 degrees at tt (``stability`` in the crossings run of
   commit ee2336c). Its loop gain stayed near 20 dB from 10 to 50 MHz and
   crossed at 73 MHz, where the pole of ``cmg`` (the sink gates, the
   degenerated diode and 64 fF of wiring) had already taken its phase. The
   wider CMFB pair of the rework had raised that gain. Tripling the pair's
   degeneration (xrca and xrcb from 4.2 to 12.6 um, about 3.6 kOhm) gave
   52.0 degrees at ss_rclow_cold_1v62 and 56.3 at ff_cold_1v98, and doubling
   it 47.8 degrees, with the headroom at ff_hot_1v62 and ff_rchigh_hot_1v62
   unchanged (``signoff sim`` of the stability and headroom benches, extracted
   op-amp). The differential margin moved up by about half a degree.

Register flow
-------------

check_setup found trst_n without an input delay
   Once the flow bench read check_setup's report, it counted one finding:
   trst_n had a max-delay bound and a false hold path but no input delay.
   It now has the tester's input budget as well, and the slacks did not
   move (2.308 and 0.195 ns, ``make flow-figures``).

OpenSTA's fanout count crashed the timing script
   sta::max_fanout_violation_count, run before any other check of the
   session, ended OpenROAD with signal 11 inside CheckFanouts. The script
   now runs report_check_types first and takes the counts after it.

Phase margin at tt below the plan's 60 degrees
   The plan budgets 60 degrees at tt and 45 at the worst corner. The drawn
   op-amp, extracted, keeps 56.4 degrees at tt as op-amp 5 in the 5 MHz
   setting with the tap on (row loop_phase_margin, full sign-off run at
   commit 1b2fe7e), where the schematic keeps 64.3. The wiring of the drawn
   block takes about 8 degrees, most of it on nodes inside the devices
   (design notes, Op-amp layout on the fold nodes). The worst corner keeps
   50.8 degrees and the worst crossing 46.3, so the 45-degree rows hold, but
   the tt budget is missed by 3.6 degrees.

Tuner and the fifteen-bit register
----------------------------------

The tuner joins the register in the stock flow as ``ola_logic``
(``rtl/ola_logic.sv``), which connects the tuner's code into the register as
ola_leapfrog will. ``make flow-figures`` at commit 1f4a5c4 gives these figures
from OpenSTA on the routed layout, at the kit's slow and fast views with a 5%
derate. The whole flow took 106 s.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Worst setup slack, slow and fast
     - 2.305 ns (bw_sel to bw5)
   * - Worst hold slack, slow and fast
     - 0.080 ns (removal of the tuner's synchronised reset at trial[0], fast)
   * - Routing, antenna and DRC violations
     - 0
   * - check_setup findings, electrical violations
     - 0, 0

The comparator's input ``above``, 10 ns after the rising ``fref`` edge into the
falling-edge flop, keeps 3.862 ns at slow. The tuned code reaches the shift
register and the trim outputs across the clocks under a one-period bound on
tck, with 5.91 ns to spare at trim[3] (slow).

The tester benches now shift the fifteen-bit word 0x009B at 20 MHz, with the
update edge where the eight-bit word had it, 4.95 us after the ramp, so the
tone windows are unchanged. ``signoff sim`` at commit 3b49a1e (extracted op-amp,
register on the kit's cell netlists) gives:

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Main step
     - Node 3 on the pins against the datasheet
   * - testmode, tt
     - 5.953 dB
     - 0.015 dB
   * - testmode, slow_cold
     - 5.882 dB
     - 0.259 dB
   * - testmode, fast_hot
     - 5.974 dB
     - 0.136 dB
   * - testmode_slow, tt
     - 6.018 dB
     - 0.018 dB
   * - testmode_slow, fast_hot
     - 6.013 dB
     - 0.135 dB

Tie cell refused by the netlist writer
   The reset synchroniser's first flop first took a constant 1. Yosys mapped
   it to a sky130_fd_sc_hd__conb_1 with only its HI pin used, and
   ``scripts/gatelevel_spice.py`` stopped on the unconnected LO pin. The flop
   now takes ``rst_n`` itself, which is high whenever the flop is out of
   reset, so the netlist needs no tie cell.

Isolation cells in the tuner's netlist
   abc used seven sky130_fd_sc_hd__lpflow_isobufsrc_1 and one
   lpflow_inputiso1p_1 as plain gates in the tuner. They belong to the kit's
   multi-supply flow, which the stock flow leaves out. Both Yosys scripts now
   pass ``-dont_use`` for the lpflow and probe cells, and the tuner maps to
   121 cells of 1398.8 um2.

Tuner bench compared outputs before reset
   The first run of ``tb/ola_tune_tb.sv`` counted one failure at the first
   ``fref`` edge, with every output unknown while the bench still held
   ``rst_n`` unknown for power-up. The reset test covers that state, so the
   bench now compares only once ``rst_n`` is known.

Hold slack after the tuner joined
   The worst hold slack fell from 0.195 to 0.080 ns. It is now the removal
   check of the tuner's own synchronised reset at its flops at the fast view,
   a path inside the fref domain. It is met, though below the flow's 0.1 ns
   hold margin.

Trim arrays
-----------

Every integrating capacitor and its 5 MHz copy became 0.675 C_k fixed plus a
six-bit ``ola_trimbank``, with code 26 giving C_k (design description, Trim
arrays). The bench parameter ``cscale`` is gone, because the code now does what
it stood in for. The stability bench takes ``--code`` with a list (0, 26 and 63
by default), and the crossings record's ``stability_code63`` takes the place of
the bench at a scale of 1.46. Figures below are from ``signoff sim
signoff/ola_leapfrog.toml BENCH --corner CORNER`` on the circuit of commit
632bbda, the op-amp extracted and every other block on its schematic, against
the full sign-off run of commit 1b2fe7e for the figures before.

A listed child cell was written twice
   With ``ola_trimbank`` in ``[library] cells`` next to ``ola_capbank``,
   signoff wrote the trim array into the netlist once as a cell of its own
   and once more under the bank that uses it. ngspice then refused the
   integrator's ``xtrim`` instance ("14 formal but 2 actual params") and the
   ac bench did not run. Left out of the list, the bank's schematic had no
   ``.subckt ola_trimbank`` and signoff stopped. The bank now has a
   ``[[cell]]`` entry whose schematic is both files, so the array is read
   with the bank and written once.

The planted faults no longer applied
   The filter's new trim ports changed the ``.subckt ola_filter`` line and
   every ``xint`` line, so fault_tap_enable and three of the localisation
   slips failed ``git apply``. Each was rebuilt on the new lines with its
   change and its description as they were.

Narrow trim switches lose some overdrive
   The 0.6 um switch of the smallest branch has a higher threshold than the
   wide ones. At slow_cold with the input common mode 0.1 V above VCM its
   overdrive is 111 mV, against 152 mV for the bank's own switch (headroom
   bench at code 63, operating point of each switch). The 50 mV rule still
   holds with 61 mV to spare, and the headroom row stays at the op-amp's
   devices (52.73 mV at slow_cold, as before).

The rows at code 26 against the figures before the arrays, at tt unless a
corner is given:

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Before
     - Code 26
   * - f3db (ac)
     - 9.836 MHz
     - 9.844 MHz
   * - Ripple (ac)
     - 0.217 dB
     - 0.238 dB
   * - Rejection at 25 MHz (ac)
     - 52.66 dB
     - 52.63 dB
   * - f3db, 5 MHz setting (ac5)
     - 4.988 MHz
     - 4.990 MHz
   * - IM3 (im3)
     - -91.07 dBc
     - -91.29 dBc
   * - Headroom, tt / slow_cold / fast_hot (headroom)
     - 93.63 / 52.73 / 72.24 mV
     - 93.63 / 52.73 / 72.24 mV
   * - Bank off load on the output (capbank_block)
     - 44.3 fF
     - 106.6 fF
   * - Bank off load on the summing node (capbank_block)
     - 23.7 fF
     - 35.4 fF
   * - Gain at 2 and 7 MHz after power-up (function)
     - -0.077 / -0.079 dB
     - -0.076 / -0.064 dB
   * - Model against transistors, f3db, tt / slow_cold / fast_hot (model)
     - 0.006 / 0.121 / 0.123%
     - 0.034 / 0.093 / 0.082%
   * - Model against transistors, ripple, tt / slow_cold / fast_hot (model)
     - 0.0012 / 0.0017 / 0.0023 dB
     - 0.0060 / 0.0049 / 0.0083 dB
   * - Model's own ripple, tt / slow_cold / fast_hot (model)
     - 0.218 / 0.183 / 0.304 dB
     - 0.232 / 0.189 / 0.320 dB

The idle bank now hangs 106.6 fF on each output against 44.3 fF, because
every idle branch has its top plate, its shorting gate and its lead on the
output. On the summing node the wider set of switch drains (70 um against
48 um) adds 12 fF to the idle bank and 19.4 fF for the integrator's own array with every branch off
(``trim_off_ff``, model bench at tt). The model bench measures both and feeds
them to the model, whose ripple agreement nonetheless came down from about
0.002 dB to 0.005 to 0.008 dB against the row's 0.01 dB. Adding summing-node
capacitance in the model lowers the error at tt and fast_hot but raises it at
slow_cold, so the remainder is not a missing capacitance alone. Two pieces are
not measured: the channel charge of the branches that are on at code 26, which
the array taken with every branch off leaves out, and the 0p35 and 1p41 leads
of the small branches, which follow the poly's width bias at ss and ff (about
3% for 0p35) while the model moves every lead with one 5p73 unit.

Stability at the three codes
   The stability bench at codes 0, 26 and 63, both settings, test tap on,
   gave the margins below. Every worst case is op-amp 5 in the 5 MHz
   setting. The locked rows' 45 degrees hold at every code and corner, and
   the worst is 49.7 degrees at fast_hot and code 63, where the tap, the
   bank and the largest capacitor all load the output. Before the arrays the
   worst was 56.59, 59.59 and 51.01 degrees at tt, slow_cold and fast_hot.
   The crossover shift between the settings is now taken as the worst over
   the codes, and code 0 sets it (14.7% at fast_hot against the row's 15%),
   because the 10 MHz setting's load is smallest there.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - PM (deg)
     - CM PM (deg)
     - Least crossover (MHz)
     - Crossover shift (%)
   * - tt
     - 0 / 26 / 63
     - 55.7 / 55.2 / 54.8
     - 59.7 / 59.6 / 59.4
     - 283 / 294 / 302
     - 12.6 / 8.4 / 5.9
   * - slow_cold
     - 0 / 26 / 63
     - 58.3 / 57.9 / 57.5
     - 60.0 / 59.9 / 59.7
     - 231 / 241 / 246
     - 10.4 / 7.3 / 4.7
   * - fast_hot
     - 0 / 26 / 63
     - 50.7 / 50.1 / 49.7
     - 58.4 / 58.3 / 58.1
     - 340 / 357 / 368
     - 14.7 / 10.4 / 6.9

The arrays double the whole-filter benches' time
   The arrays add 480 MOS, 120 MIM units and 140 lead resistors to the
   filter, and the banks' enable logic another 180 MOS. Each bench below was
   timed once at tt with ``signoff sim``, two runs at a time on a machine
   shared with other work (load average 2 to 5), so the wall times carry a
   spread of their own.

.. list-table::
   :header-rows: 1

   * - Bench
     - Before (s)
     - With the arrays (s)
   * - ac (nominal and 8 mismatch samples)
     - 28
     - 66
   * - stability (codes 0, 26 and 63 after)
     - 71
     - 627
   * - function
     - 226
     - 449
   * - im3
     - 157
     - 317
   * - testmode
     - 290
     - 599

Most of the added time is ngspice's subcircuit and parameter expansion, not
the analysis. Run back to back on the same machine, the nominal ac deck spent
15.5 s expanding and 3.2 s in analysis before, and 50.1 s and 6.1 s with the
arrays. The stability bench reset the circuit for each of its four probe
drives, and every reset expanded the netlist again. It now sets the drives
with ``alter``, which gives the same loop gains to the last digit and took
one deck (op-amp 5, 5 MHz setting, code 26) from 51.9 s to 25.0 s, against
13.2 s for the deck before the arrays. With three codes the bench still costs
about six times what it did. CI took about 13 minutes on 8 cores before, and
if every whole-filter bench slows as these did it comes near 26 to 28
minutes, which is inside the 30-minute budget but not by much, so the first
full run with the arrays must be timed. Writing the trim array's sizes as
expressions on its instance lines, in place of its twelve ``.param`` lines,
took another 10% off the ac deck in one trial and is not applied.

Replica and comparator
----------------------

The replica charges a copy of integrator 1's capacitor through 12 of the
filter's 16 kOhm units and compares it with a tap of a 77-unit divider (48
below the tap, 29 above) on the rising fref edge that ends 16 periods of
charge. The divider's 77 units give 0.15% one sigma of the corner from a
unit mismatch of 1.03% (two units in parallel read 0.73% in 30 mismatch
samples at tt). The string's 12 units alone give 0.30% one sigma, more than
the plan's 0.7% at three sigma for string and capacitor together, and a
longer string would take the threshold below the comparator's input range.

The figures below come from ``signoff sim`` of the replica and comparator
benches at commit c06d398, every block on its schematic. The crossing is
the capacitor factor c at which the time to threshold is 16 periods of
32 MHz, from the line through codes 0, 26 and 63.

========================  =========  ==========  ==========  ==========
Figure                    tt         slow_cold   slow_cold   fast_hot
                          1.8 V      1.62 V      1.98 V      1.98 V
========================  =========  ==========  ==========  ==========
time_error_pct            0.223      0.192       0.193       0.267
crossing c_x (code)       0.9892     0.8182      0.8208      1.2293
                          (25.13)    (11.46)     (11.67)     (44.34)
reset_residual_mv         0.042      0.048       0.035       0.101
========================  =========  ==========  ==========  ==========

The comparator bench gives the figures below at the same commit. Its
offset row draws its eight samples at tt, and the samples at the other two
corners were run once while designing.

========================  =========  ==========  ==========
Figure                    tt         slow_cold   fast_hot
========================  =========  ==========  ==========
decision_ns               1.59       2.81        1.18
offset_mv, 8 samples      0.06-3.44  0.06-2.56   0.31-4.31
========================  =========  ==========  ==========

While charge is high, the divider and the cell's leakage draw 1.46 uA at
tt, 1.23 uA at slow_cold and 2.04 uA at fast_hot, and with rst and charge
low the cell draws 1.6 nA at tt and 205 nA at fast_hot (a scratch deck of
ola_replica with the supply ramped and the node settled, schematic, not
kept in the project).

NAND latch gave the comparator 12 mV of hysteresis
   With the set-reset latch of NAND gates hung directly on the StrongARM
   outputs, the comparator bench at tt tripped at +6.35 mV on the rising
   ramp and -6.35 mV on the falling one. The gate whose other input was low
   left its series node floating, so the two latch outputs saw different
   loads depending on the last decision. Two inverters now sit between the
   StrongARM and a NOR latch, so both sides carry the same load whatever was
   decided, and the hysteresis is 0.09 mV, under one step of the ramp.

The divider tap took twice the node's kick
   The input pair pulls about 30 fC from each input as the tail switches on.
   With the compensation capacitors returned to a divider top driven by a
   2 um pfet, the tap dipped 28 mV at the decision against the node's 13 mV,
   so the comparator read about 15 mV in favour of above. The divider now
   hangs from vdd and is switched at its foot by a 4 um nfet, and its
   capacitors (one unit per resistor, in the inverse ratio, 2.52 pF in all)
   go to vdd and to the foot. Both dips were then 13.5 mV at code 26
   (replica bench, tt, schematic, with the first comparator sizing). Pfets
   on rstb put the tap and the foot back at vdd in the reset periods, so
   every trial starts from the same charge. The dips have not been read
   again with the larger input pair of the present comparator.

Comparator offset near 7 mV one sigma with a minimum latch
   The first sizing (input pair 8/1 um, latch devices 1/0.15 um) had three of
   eight mismatch samples outside the ramp's 8 mV and the other five between
   4.1 and 7.9 mV (comparator bench, tt, schematic). Pairs of the kit's nfet
   read 2.0 mV one sigma at 8/1 um and 31 mV at 1/0.15 um (16 mismatch
   samples of two diodes at 10 uA), so the latch dominated. A scratch deck
   of three sizings side by side gave 1.4 mV rms over nine samples with the
   pair at 16/2 um and the latch at 8/0.5 um, against 2.4 mV with the latch
   at 4/1 um. With that sizing the comparator bench reads 0.06 to 3.44 mV
   over its eight samples (1.65 mV rms, mean -0.81 mV), and the decision
   takes 1.59 ns at tt. The rms is a little over the plan's 1.5 mV, and the
   row holds at its 4.5 mV.

The larger comparator moved the crossing to code 22.4
   The 16/2 um pair loads the node and the tap while it evaluates, and the
   time to threshold at code 26 rose from 506.7 to 522.8 ns, which put the
   crossing at c = 0.955 (code 22.4) with the 35/55 divider. The line
   through the three codes gives 513.6 ns per unit of c and 9.9 ns at c = 0,
   so the divider needs 0.624 of the supply. 48 of 77 units (0.6234) put the
   crossing at c = 0.9898 (code 25.18) against the aim of 0.988 (code
   25.06), 0.12 LSB high (replica bench, tt, schematic).

Decisions flipped with a 0.2 ns time step
   At a 0.2 ns maximum step the comparator in the replica decided above
   with the node 6.3 mV below the tap. At 20 ps it decided below. The
   regeneration takes well under 0.1 ns, so the comparator bench runs at a
   50 ps maximum step. With the first sizing its decision time agreed with a
   20 ps run within 0.01 ns at tt. The nominal offset is zero at both steps
   by symmetry, and no mismatch sample was rerun at 20 ps, so the step's
   effect on the offset figures is not known. The replica bench keeps 0.2 ns,
   because its figures are read from the node and tap voltages 1 ns before
   each clock edge, away from the kicks, and not from the comparator.

Off branches slowed code 0 by 0.58%
   With 2 um switches and 1 fF of wiring on each branch plate, every branch
   that is off still adds its plate's parasitic through its own capacitor,
   and code 0 charged 0.58% slower than the ideal capacitor (code 63,
   -0.02%). The switches are now 1 um for branch 5, 0.65 um for branch 4
   and minimum below, and the plate wiring is estimated at 0.5 fF. With the
   fixed part 3.3 fF below 0.675 C_k (what the off branches add at code
   26), code 63 then read -0.31% at fast_hot against the row's 0.3%. The
   kit's MIM perimeter term falls from 0.19 to 0.03 fF/um at the low cap
   corner, and the small branches carry more perimeter for their area than
   the filter's 20.47 um units, so they shrink more than C_k there. The
   fixed part is now 1.8 fF below 0.675 C_k, which splits the error between
   code 0 and code 63.

Symmetric latch held at its balance point
   An operating point of ola_replica with the supply already up put both
   NOR outputs at 0.91 V, and the cell drew 65 uA at tt. Two equal MIM
   capacitors, heldb to vdd and held to vss, now pull the latch to above
   low as the supply ramps. Each is the kit's smallest capm square
   (cap_mim_m3_1, 1 by 1 um, 2.76 fF at tt), top plate on the latch and
   bottom plate on the rail. After 1 us and 100 us supply ramps the
   powerup bench reads above within 0.09 mV of vss before the first fref
   edge at tt, slow_cold and fast_hot, and the idle replica draws 1.6 to
   5.4 nA at tt and at most 0.31 uA at fast_hot. With mismatch at tt, 3 of
   400 ramps (200 samples) still power up with above high, and with ideal
   1 fF capacitors 6 of 60 ramps (30 samples) did. The tuner never reads
   that state: every trial clocks the comparator through its charge before
   the decision flip-flop samples above. (powerup bench with its 2 ns
   maximum step, schematic, circuit of commit a09b006.) An operating point
   taken with the supply at its final value can still find the balance
   point, so a bench of the whole circuit must ramp the supply.

Power-up state decided by the time step
   With a 50 ns maximum step the 1 us ramp at tt powered up with above
   high. At 20 ns and less it powers up low, and from 2 ns down every
   reading of above at the three corners stays within 10% of the 0.5 ns
   one. The latch starts near its balance point, where a small integration
   error is likely enough to tip it; that reading was not separated by a
   run. The powerup bench now steps at 2 ns at most for both ramps
   (powerup bench, schematic, circuit of commit a09b006).

Tuning loop on transistors
--------------------------

The ``tune`` bench runs ``ola_replica`` with the gate-level ``ola_tune`` (kit
cells from the kit's netlists) from a tune edge with fref at 32 MHz through
50 Ohm drivers, reads the code that the run leaves on the code bus, and then
runs the filter's AC in both settings at that code. Figures below are from
``signoff sim signoff/ola_leapfrog.toml tune --corner tt`` (nominal and four
mismatch samples) and ``--corner slow_cold,fast_hot --samples 0`` on the
circuit of this section's commit, the op-amp extracted and every other block
on its schematic, at commit fa93c2b.

========================  =========  =============  ==========  ==========
Figure                    tt         tt, 4 samples  slow_cold   fast_hot
========================  =========  =============  ==========  ==========
code                      25         24 to 26       11          45
f3db (MHz)                9.966      9.874-10.10    9.980       9.959
f3db, 5 MHz (MHz)         5.051      5.008-5.126    5.074       5.031
run (us)                  4.025      4.025          4.025       4.024
========================  =========  =============  ==========  ==========

Every run counted six charges of 16.0 periods and ended 128.8 periods after
the tune edge.

The kit's flip-flops lost their state at some clock edges
   With the default truncation tolerance, runs at a 1 ns maximum step
   miscounted: with the trapezoidal rule a charge lasted 44 periods in one
   run and 12 in another, with gear integration one mismatch sample flipped
   flops at the release of rst_n, and at tt the synchroniser's flops fell
   back to zero at a falling fref edge, so the run started four periods
   late and took 132.8 periods. Runs at 0.05 ns (gear) and 0.2 ns (trap)
   were clean, and so was every case with ``.option trtol=1`` at a 1, 2 or
   10 ns maximum step, which holds the step control to the flops' internal
   edges as it did in the slow-ramp tester bench. The tune and function
   benches use ``trtol=1``, and ``ola/tune.py`` counts six charges of 16.0
   periods in every run and fails otherwise, so a miscount cannot pass as a
   code. Earlier tune runs with the trapezoidal rule (codes 20 to 26, up to
   10.64 MHz) came from miscounted runs and are not used.

A tune edge on an fref edge held the synchroniser at its balance point
   With tune rising exactly on an fref edge (0.5 us, sixteen periods in),
   the first synchroniser flop sat at mid-supply in the simulator for many
   periods. In silicon noise resolves that within a fraction of a period.
   The benches now raise tune a quarter period after an fref edge, so they
   show the run and not the simulator's metastability. The RTL bench still
   covers tune edges at every phase.

The node still rises through the decision
   The bench logs node - tap 1.5 ns before each decision edge. Every
   reading above zero gave above, and every reading below -10 mV gave below.
   Four decisions went to above from below zero: -1.31 mV at tt (trial 6),
   and -5.25, -8.09 and -2.46 mV in samples 1, 2 and 4. The charge switch
   opens only after the tuner's flop and the charge inverter have switched,
   while the node rises about 1.3 mV/ns, and each sample adds its
   comparator's offset and the pair's kick. How much of each reading is
   which was not measured. The log is a diagnostic, and the code is read
   from the tuner's outputs.

The whole-IP AC with mismatch was killed for memory
   The whole IP with the trim arrays, the replica and the gate-level logic
   takes about 2.3 GB a deck in ngspice. A sign-off run started the ac
   bench's nominal deck and its eight mismatch samples at once, and the
   kernel stopped the function run for memory. The response benches (ac,
   ac5, ac18, im3 and the model bench's filter) now run on ``ola_filter``
   with the fixture that drives its bandwidth, gain and trim pins from
   parameters, where the deck takes about 570 MB and 17 s against 2.3 GB and
   74 s (ac at tt, nominal deck alone). ``gains`` stays on the whole IP
   through its pins, as the check of the pins' path, and so do the
   function, testmode, power and bus benches. On the core the ac bench gives
   f3db 9.844 MHz, ripple 0.2375 dB and rejection 52.6 dB at tt, and im3
   -91.2 dBc, against 9.844 MHz, 0.238 dB, 52.63 dB and -91.29 dBc on the
   whole IP at code 26 (Trim arrays above).

The whole-circuit function bench outgrew signoff's 30 minutes
   With the tuning run in it, the function bench (whole IP from a supply
   ramp, a tuning run, then the tones) did not finish within signoff's
   30-minute limit for one ngspice run at tt, first at a 1 ns step to
   7.4 us and then with the cuts below, both times with seven other decks
   running. A profile of the deck to 1.5 us (ngspice ``rusage all``, one run
   at a load average near seven) gave 22245 equations, 2081 accepted time
   points, 8429 iterations and 243 s, 175 s of it in device evaluation. The
   register and the tuner in kit cells are 2950 of the whole IP's 3970 MOS,
   against 954 in the filter, and every fref period took about 80 time
   points. With the default truncation tolerance the same window took 1791
   points and 211 s, so the time points come from the flops' edges more than
   from trtol=1. ``.option bypass=1`` cut device evaluation from 175 to
   146 s, as the idle register's devices are skipped. The bench now stops
   fref in the low half of its 140th period, after tune_done, starts the
   tones during the run and reads them over the last 1 us, caps the step at
   4 ns and uses bypass, and the bench has a 60-minute limit
   (``minutes``), as has the crossings' ``tune_stability``; the tune bench
   has 45.

Lead of integrator 1 for the 18 dB setting
------------------------------------------

With the trim arrays in place, ac18 at fast_hot read 0.5067 dB of ripple
against the row's 0.5, on the core and on the whole IP alike (``signoff sim
signoff/ola_leapfrog.toml ac18 --corner fast_hot`` at commit 43da258 and with
the whole-IP bench of commit e4d3e3e). The last full run before the arrays
read 0.4869. At 18 dB the response sags from 7 to 9 MHz (-0.32 dB at 9 MHz
against -0.02 dB at 0 dB), because the R/8 string lowers op-amp 1's loop gain
near the band edge. Only integrator 1's lead was swept, on copies of the ac and
ac18 decks of that run with ``lead1`` changed, schematic blocks and the
extracted op-amp:

.. list-table::
   :header-rows: 1

   * - Rz_1 (Ohm)
     - Ripple 0 dB, tt / slow_cold / fast_hot (dB)
     - Ripple 18 dB, tt / slow_cold / fast_hot (dB)
     - f3db 18 dB at slow_cold (MHz)
   * - 189
     - 0.238 / 0.185 / 0.328
     - 0.458 / 0.408 / 0.507
     - 8.028
   * - 215
     - 0.223 / 0.179 / 0.313
     - 0.452 / 0.420 / 0.500
     - 8.024
   * - 240
     - 0.213 / 0.175 / 0.298
     - 0.445 / 0.430 / 0.493
     - 8.019
   * - 270
     - 0.207 / 0.169 / 0.281
     - 0.437 / 0.443 / 0.484
     - 8.014
   * - 300
     - 0.201 / 0.170 / 0.264
     - 0.428 / 0.455 / 0.476
     - 8.010
   * - 320
     - 0.198 / 0.180 / 0.252
     - 0.423 / 0.464 / 0.471
     - 8.006
   * - 340
     - 0.194 / 0.189 / 0.240
     - 0.430 / 0.472 / 0.466
     - 8.003

The 18 dB ripple is least at about 330 Ohm, where slow_cold and fast_hot
meet near 0.468 dB, but the 18 dB corner at slow_cold then sits 5 kHz above
its 8 MHz row. 270 Ohm splits the two margins, 0.016 dB and 14 kHz. The model's
``DESIGN_LEADS`` and its lead unit (540.015 Ohm, the model bench's
``lead_unit_ohm`` at tt) follow; the model tests that compare with transistor
figures taken before the change keep the old leads.

Leads for the 18 dB setting and the crossover shift
---------------------------------------------------

The clean-clone CI run at commit 6962583, the first in which the stability
command finished, failed the ``crossover_shift`` row at fast_hot: 15.91 %
against 15, with 11.83 % at the lowest of its three corners. The worst case
was op-amp 1 at code 0, the smallest capacitor, whose crossover moved from 337
to 391 MHz between the 10 and 5 MHz settings (``signoff sim
signoff/ola_leapfrog.toml stability --corner fast_hot`` on the same commit). The
bank halves the lead with the capacitor in the 5 MHz setting, and the sweep
below shows the shift growing with Rz_1; which part of the summing node's load
sets that slope was not separated by a run. The run before the trim arrays read 9.64 % at fast_hot at
the one capacitor it had.

Op-amp 1's decks of code 0 at fast_hot, copied from that run with ``lead1``
changed and nothing else, gave:

.. list-table::
   :header-rows: 1

   * - Rz_1 (Ohm)
     - Crossover, 10 / 5 MHz setting (MHz)
     - Shift (%)
   * - 189
     - 353.7 / 405.7
     - 14.68
   * - 215
     - 348.2 / 400.7
     - 15.09
   * - 240
     - 343.1 / 396.1
     - 15.47
   * - 255
     - 340.1 / 393.4
     - 15.69

So no Rz_1 meets both rows: the 18 dB ripple at fast_hot needs about 215 Ohm
or more (table above), the shift 200 Ohm or less. Other leads were tried with
Rz_1 at 189 Ohm, each on a copy of the project running ``ac18`` at fast_hot on
the core:

.. list-table::
   :header-rows: 1

   * - Change from the rule's leads
     - Ripple 18 dB at fast_hot (dB)
   * - none
     - 0.5067
   * - Rz_1 = 200
     - 0.5036
   * - Rz_5 = 215
     - 0.5030
   * - Rz_5 = 240
     - 0.4994
   * - Rz_3 = 125
     - 0.4533
   * - Rz_3 = 140
     - 0.4049

Integrator 3's lead, in the middle of the ladder, lifts the band edge far more
an Ohm than the end integrators' and leaves op-amp 1 alone. At all three
corners (ac, ac5 and ac18 on the core, each variant's own copy):

.. list-table::
   :header-rows: 1

   * - Rz_3 (Ohm)
     - Ripple 0 dB, tt / slow_cold / fast_hot (dB)
     - Ripple 18 dB, tt / slow_cold / fast_hot (dB)
     - f3db 18 dB at slow_cold (MHz)
     - f3db 0 dB at slow_cold (MHz)
   * - 125
     - 0.187 / 0.155 / 0.269
     - 0.407 / 0.435 / 0.453
     - 8.016
     - 8.146
   * - 140
     - 0.156 / 0.172 / 0.214
     - 0.419 / 0.461 / 0.405
     - 8.004
     - 8.134

125 Ohm keeps more of both margins at slow_cold. With it, and Rz_1 back at
189 Ohm, the stability command at fast_hot reads op-amp 1 at code 0 from
354 to 406 MHz (14.7 %) and op-amp 3 from 419 to 455 MHz (8.6 %); the ac
bench's eight mismatch samples at tt read 0.137 to 0.195 dB of ripple and
9.81 to 9.86 MHz (``signoff sim`` on a copy of the project with the new
leads; the clean-clone CI run at 5c304cd read the same 14.68 %). The margin
left on the shift is small, 0.3 % of 15, and on the 18 dB corner at slow_cold
16 kHz, against 14 kHz with Rz_1 at 270 Ohm. The model's
``DESIGN_LEADS`` and its lead unit (378.005 Ohm, integrator 1's unit as it was
before Rz_1 went to 270) follow; the localisation slip in integrator 3 is typed
on the new value (1250 Ohm for 125), and the localisation record, from its run
at commit 161afb8 with 1090 Ohm for 109, was not run again then; ``make
locate`` made it again at commit b1cf0bf (Sign-off time with the loop).

Sign-off time with the loop
---------------------------

The clean-clone CI run at commit cec9634 (``.ci/run`` with an empty HOME,
eight cores) passed the tests (249 passed, 4 expected failures), the
gate-level netlist check, the layout and the extraction. Its ``signoff run``
of ``ola_leapfrog`` spent 5665 s on the rows and ended with 48 of 56 row
items passed. The eight that failed gave no value: the stability command,
recovery, testmode and testmode_slow did not finish within signoff's default
30 minutes at any corner, with eight decks running at once, most of them
whole-IP decks of about 2.3 GB. Timed alone at tt with the trim arrays and before the tuning
loop, stability took 627 s and testmode 599 s (Trim arrays above); recovery
and testmode_slow were not timed then. The time-outs are read as the cost of the register, tuner and replica in
every whole-IP deck and of eight such decks sharing the machine, not of a
circuit that fails to settle, though that was not shown for each: the
stability command had finished code 26 at tt (worst 55.2 degrees, op-amp 5,
5 MHz setting) and was in code 63 when it was stopped.

What that run did give, with integrator 1's lead at 270 Ohm:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Tuning run: code, tuned f3db (MHz), 5 MHz setting (MHz), run (us)
     - 25, 9.942, 5.045, 4.025
     - 11, 9.950, 5.066, 4.025
     - 45, 9.940, 5.027, 4.024
   * - Tuning run, four mismatch samples at tt: codes, f3db (MHz)
     - 24 to 26, 9.852 to 10.08
     -
     -
   * - Function (whole IP, tuning run then tones): code, gain at 2 and 7 MHz (dB), tune_done
     - 25, -0.075, -0.073, 1
     - 11, -0.153, -0.181, 1
     - 45, -0.060, -0.032, 1
   * - Ripple at 18 dB (dB)
     - 0.437
     - 0.443
     - 0.484

The function bench took about 34 minutes at each corner in that run, within
its 60-minute limit. The stability, recovery, testmode and testmode_slow
benches now have 60-minute limits as well, and the recovery deck's step is
2 ns with bypass in place of 0.5 ns. No CI run has been made with those
changes, and CI takes well over its 30-minute aim: the run above took about
two hours. Cutting it needs the whole-IP decks made cheaper (the idle
register is 1394 MOS in every one of them) or fewer of them, and is open.

The project's CI then ran commit 6962583 and stopped at its limit of 7200 s:
the rows took 6397 s (55 of 56 items passed, ``crossover_shift`` failed) and
the planted faults had not finished. Three things were found to take the time.

- Every deck but the function and tune benches ran on ngspice's default sparse
  solver. One loop-gain deck of the stability command at fast_hot, timed alone,
  took 125 s: each of its four sweeps repeats the operating point, which took
  805 Newton iterations of dynamic gmin stepping and 18.8 s. With
  ``.option klu`` the same deck took 40 s, with the same margins and
  crossovers to the printed digit. KLU is now set for every simulation in the
  configuration's ``[spice]`` table. The im3 bench's three runs at tt took
  7.5 minutes at once with it and 10.2 minutes without, under the same load,
  and read the same figures to the printed digit. ngspice's noise analysis
  does not run on KLU: the clean-clone CI run at commit 9a5a1be stopped the
  noise bench at every corner with "Noise simulation is not (yet) supported
  with 'option KLU'", and the ``dynamic_range`` row gave no value. The noise
  deck now sets ``.option sparse`` after the header, as the model bench's
  block deck already did, and reads 67.32, 68.35 and 67.37 dB at tt,
  slow_cold and fast_hot (``signoff sim`` of the noise bench).
- The stability command's 10 MHz deck of each code and op-amp writes its
  operating point (``wrnodev``), and the 5 MHz deck reads it as ``.nodeset``
  lines, so its operating points take a few Newton iterations. At fast_hot the
  5 MHz decks took 15 to 20 s against 40 to 50 s, and every margin and
  crossover read as without the guess. A guess from another code, with other
  trim switches on, saved almost nothing, so each code and op-amp makes its own.
- The testmode deck paced the whole 9 us at 0.5 ns, 18000 steps of the whole
  IP. At a 4 ns cap with trtol=1 and bypass, as the function bench, it took
  7 minutes at tt with about ten runs sharing the machine, and read a main step
  of 5.9535, 5.8816 and 5.9736 dB and a pin error of 0.0150, 0.2591 and
  0.1357 dB at tt, slow_cold and fast_hot (``signoff sim`` of this deck),
  against 5.953, 5.882 and 5.974 dB and 0.0146, 0.2592 and 0.1361 dB with
  0.5 ns in the sign-off run of 1b2fe7e, before the trim arrays. The recovery
  deck with KLU took 7 minutes at fast_hot and read -0.0418 dB, and the
  slow-ramp tester deck with KLU and bypass 20 minutes at fast_hot, with a
  step of 6.0129 dB and a pin error of 0.1349 dB. With its step cap raised
  from 10 to 20 ns it took 12 minutes there and read 6.0132 and 0.1342 dB,
  and 6.0181 and 0.0189 dB at tt and 6.0208 and 0.2716 dB at slow_cold,
  against 6.018, 6.021 and 6.013 dB and 0.0182, 0.2701 and 0.1349 dB at a
  10 ns cap in the sign-off run of 1b2fe7e.

The tune deck skips idle devices with bypass as the function bench does; with
it and the leads above (Leads for the 18 dB setting and the crossover shift) it found code 25, 9.951 MHz and 5.047 MHz
at tt in 9.5 minutes (``signoff sim ... tune --corner tt --samples 0``).

Signoff starts each bench when the first row that needs it comes up, in the
order of the rows, and the clean-clone run at cec9634 started the seven tuning
runs last, at 4788 s of its 5665 s. The tuning rows and the slow-ramp tester
rows now come first among the project's rows, and the loop's fault first among
the faults: in that run its tuning runs had waited 12 minutes for the other
faults' benches, and the faults took 2353 s. In the run at 9a5a1be the other
faults were done within 10 minutes, but signoff ran the loop fault's three
tuning runs one after another, 10 minutes each (slow_cold first: code 63,
5.62 MHz, caught). The fault now names ``tune_f3db_5mhz``, the tuned corner of
the 5 MHz setting, which is held at tt alone, so it costs one tuning run; at tt
the fault gave code 63, 6.78 MHz and 3.42 MHz in the 5 MHz setting (CI run at
cec9634), against the row's 4.85 to 5.15 MHz.

The clean-clone CI run at commit 5c304cd (``.ci/run`` with an empty HOME,
eight cores) ended SIGNOFF PASS for both configurations in 5210 s: 4157 s for
the filter's rows (56 of 56 items) and 866 s for the planted faults. For its
first half hour a niced corner-crossings run, and for its last half hour a
niced README check and the model records, shared the machine. Per corner, the
function bench took 2290 to 2435 s, the tuning runs 847 to 952 s, the
stability command 1114 to 1575 s, the slow-ramp tester 688 to 1155 s, the
testmode and recovery benches 358 to 432 s and im3 384 to 449 s. The function
bench is the longest pole; the rest of the time is the sum of the runs over
eight cores.

The project's CI then ran commit e42bde6 and passed in 4963 s. After it each
option is set once: KLU in the configuration alone (the function and tune decks
no longer repeat it), trtol=1 and bypass in the tester sequence that both
testmode decks include, and the stability command's operating-point guess is
written only by the deck whose later 5 MHz deck reads it, so the op-amp
configuration's loop bench no longer pays an unread operating point. The
testmode deck read a main step of 5.9533 dB and a pin error of 0.0149 dB at tt
after the move (``signoff sim ... testmode --corner tt --samples 0``), against
5.9535 and 0.0150 dB before it.

``make crossings JOBS=7`` with the tuned column for the first time took 72
minutes (2026-12-24, 21:49 to 23:01 UTC), the last half hour beside a
clean-clone CI run, at a commit that is not in the history. Its tuning runs
took about 15 minutes a crossing, and the stability command runs code 63 twice
at each crossing (once among codes 0, 26 and 63, once as
``stability_code63``), which the record could read from the first run instead.
Made again at commit 5489db5 (2026-12-25, 03:14 to 04:12 UTC, a niced README
check beside it for its first half hour and ``make locate`` for its last 16
minutes), the record read every figure as before to the printed digit.

Two clean-clone CI runs after e42bde6, at commits that are not in the history,
ended SIGNOFF PASS for both configurations. The first (``.ci/run`` with an empty
HOME, eight cores) took 3004 s: 2585 s for the filter's rows (56 of 56 items)
and 324 s for the planted faults, with every figure as in the run at 5c304cd to
the printed digit; for its first half hour the corner-crossings run above shared
the machine, and for its last 20 minutes a niced README check. Per corner, from
the first to the last file each run wrote, the function bench took 1708 to
1828 s, the tuning runs 634 to 793 s, the stability command 734 to 1072 s, the
slow-ramp tester 352 to 590 s, the testmode and recovery benches 192 to 214 s
and im3 318 to 324 s. The second (``CI=true`` and an empty HOME; a niced ``make
locate`` with two jobs shared its first ten minutes) took 2828 s: 2321 s for the
filter's rows and 428 s for the planted faults, every figure as in the first.
The function bench took 1482 to 1543 s a corner, the tuning runs 532 to 590 s
and the stability command 523 to 758 s. Commit 5849a7c holds those runs'
benches and their results.

What the whole-IP decks cost was then measured outside signoff, at commit
5849a7c, to find where CI's time could be cut.

- The function deck as signoff writes it at tt has 3970 BSIM4 transistors,
  3872 capacitors, 1160 resistors and 22247 equations, and takes about 2.3 GB:
  every transistor gets a model card of its own from the models that signoff's
  header includes (about 563000 lines once expanded). Loading the devices costs about 9 ms an iteration. The register's
  1394 transistors and the tuner's 1556 (29 dfrtp, 3 dfstp and about 70
  gates) are 2950 of the 3970.
- The tuning-loop deck alone (replica, comparator and the gate-level tuner,
  ``trtol=1``, bypass, a 2 ns cap), run to 1.2 us with four such decks at
  once, took 82 s: 3933 time points, 874 of them rejected, 20335 iterations,
  58 s of it in device loading. With the default truncation tolerance it took
  43 s (1873 points), with gear integration 106 s, and without bypass 104 s.
  The default tolerance is the one with which the flip-flops lost their state
  (above), so it stays at 1. A whole tuning run of this deck takes about 300 s
  alone and took 532 to 590 s a corner in CI beside the other decks, so eight
  whole-IP decks at once run about half as fast as one, which reads as the
  devices' memory traffic more than their arithmetic.
- The function bench's 7.2 us are a 1 us supply ramp, 140 periods of fref to
  5.398 us and the tones read over 6.2 to 7.2 us; the fref edges make most of
  its time points. Its time alone was not measured.

Signoff starts the benches in the order of the rows and runs the faults after
the rows, and the loop's fault needs one tuning run at tt, so CI's wall time is
its set-up, then the longer of the function bench and the rows' total work
over eight cores, then one tuning run and the op-amp's configuration. The
30-minute aim needs about half of the function and tuning decks' time and about
45 % less work in all. The ways left are changes to the circuit (clock gating
of the tuner's flip-flops, so fewer devices move at each fref edge, or a
shorter replica reset in each trial), each of which changes the tuning run and
its records, and neither has been made or measured; the mismatch samples and
the corners stay as the specification's rows ask. CI's time stays over its
aim.

The clean-clone CI run at commit 5489db5 (``CI=true`` and an empty HOME, eight
cores, with nothing else running) ended SIGNOFF PASS for both configurations
in 2199 s: 1791 s for the filter's rows (56 of 56 items) and 335 s for the
planted faults, and every figure of the results tables as in the second run
above to the printed digit. Per corner, from the first to the last file each
run wrote, the function bench took 1112 to 1168 s, the tuning runs 333 to
367 s, the stability command 407 to 536 s, the slow-ramp tester 324 to 589 s,
the testmode and recovery benches 192 to 210 s and im3 148 to 185 s. With the
machine to itself CI is about 6.5 minutes over its aim. The rows' runs add up
to 13872 s, 1734 s over eight cores, against the rows' 1791 s, so the rows are
bound by their total work and not by the function bench's 1168 s. Of that
total the function bench has 3425 s, the seven tuning runs 2462 s, im3's nine
runs 1464 s, the slow-ramp tester 1415 s, the stability command 1352 s and the
comparator's eight samples 825 s. Meeting the aim needs about 400 s less wall
time, about 3200 s less work, or a shorter fault phase, which one tuning run
sets.

The clean-clone CI run at commit 319cb2f, whose changes since 5489db5 are the
localisation post and slip (below), a device comment, tests and documents, also
with nothing else running, ended SIGNOFF PASS
for both configurations in 2042 s: 1699 s for the filter's rows and 270 s for
the planted faults, with every figure of the results tables and of the tuning
and function benches as at 5489db5 to the printed digit. The function bench
took 1076 to 1145 s a corner and the tuning runs 305 to 378 s. The README,
datasheet and verification tables come from this run. The two runs' totals
differ by 157 s on the same benches, which is how far one such run's time can
be taken as the figure.

The clean-clone CI run at commit a09b006, whose changes since 319cb2f are the
comparator's power-up capacitors, the powerup bench and documents, ended
SIGNOFF PASS for both configurations in 3209 s: 2548 s for the filter's rows
and 558 s for the planted faults. Every bench ran slower on the machine of
that run, not only those that hold the comparator: im3, whose netlist has no
comparator, took 2654 s of runs against 1464 s at 5489db5, the function bench
4524 s against 3425 s (1455 to 1539 s a corner) and the tuning runs 4101 s
against 2462 s. On the same machine the comparator bench at tt took 84 s with
the MIM capacitors and 87 s with the former ideal ones, and the powerup bench
adds about 11 s of work.

The results tables showed a corner's last value, not its worst
   The powerup bench prints each row's figure once for each supply ramp, so
   a corner has two values. ``scripts/results_tables.py`` kept the last one
   a corner, and the verification page gave the replica's idle current at
   fast_hot as 0.137 uA, the slow ramp's, where the fast ramp read 0.3095
   uA. Signoff judged both values. The table writer now shows each corner's
   worst, and a test gives it two values a corner.

The clean-clone CI run at commit 8312413, whose changes since a09b006 are the
powerup bench's 2 ns step and one loop, a device comment and documents, ended
SIGNOFF PASS for both configurations in 3824 s: 3027 s for the filter's rows
and 690 s for the planted faults. The machine was slower again: im3 took
3207 s of runs, the function bench 5549 s (1732 to 1978 s a corner) and the
tuning runs 4684 s, and the powerup bench with its finer step 84 s. The
README, datasheet and verification tables come from this run.

That ``make locate`` was stopped after eight samples: its taps_tester samples
at slow_cold took about 2.5 minutes each a job beside CI. With the machine to
itself and eight jobs, ``make locate`` at commit b1cf0bf took 827 s, almost all
of it the 240 samples, and made the localisation record again (Fault
localisation). Its first two tries failed, each on a slip of its own:

The localisation post still read its run folder from ``ola.post``
   When the posts came to share one command line, the function that gives a
   post its run folder moved to ``ola.command``, and ``ola/localisation.py``,
   the taps_tester bench's post, kept calling ``post.run_folder``. No CI row
   uses taps_tester, so CI did not run it, and all 240 samples of the next
   ``make locate`` failed in the post. The post now calls
   ``command.run_folder``, and two tests run it on a written run folder and
   without one.

The integrator 4 slip had the integrator from before the trim arrays
   ``tests/faults/locate/integrator4.patch`` gives integrator 4 its own copy
   of ola_integrator with one MIM unit left out, and the copy still had the
   ports and units from before the trim arrays, so ngspice stopped on too
   many parameters for the copy and the slip gave no reading. The copy is
   now the integrator with its trim array, with one of the three fixed units
   of the n side left out: 0.775 C4 on that side at code 26 in place of the
   two thirds of C4 that the old slip left.
