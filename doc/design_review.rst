Design review
=============

The plan was reviewed before design work by reviewers who saw only the
requirements and the plan, and again after the test bus gained an input tap.
The first cut on transistors was then reviewed against its own benches.
Each row is a failing case that was shown, with the fix taken and the bench or
row that now covers it. Bench names are those of ``signoff/ola_leapfrog.toml``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - No input range for the op-amp at slow_cold: the 1.8 V PMOS has
       \|Vth\| = 1.10 V at ss, 1.62 V, -40 C, so a pair at VCM = 0.58 V and its
       tail leave saturation.
     - high
     - pfet_01v8_lvt input pair with its n-well on the common source,
       VCM = 0.36 VDD, virtual-ground switches in nfet_01v8_lvt.
     - ``headroom`` bench, row ``headroom_margin`` (50 mV past Vdsat for every
       saturated op-amp device, 50 mV overdrive for every virtual-ground
       switch), at slow_cold with input CM +0.1 V at 18 dB and at fast_hot with
       -0.1 V.
   * - Idle 5 MHz capacitor copies load the op-amp outputs and drop the in-place
       GBW by about 1.6 times.
     - high
     - Series switch at the virtual-ground end, bottom plate on the output, a
       second switch shorting the idle copy's top plate to the output.
     - ``stability`` bench: rows ``stability`` and ``cm_stability`` over both
       settings, and row ``crossover_shift`` (crossover within 15% between the
       settings).
   * - 400 MHz at 60 degrees into 2 pF per side needs more than 2 mA per
       op-amp, so five op-amps pass 16 mW.
     - high
     - Output load of 1 pF per side and 20 kOhm differential, 300 MHz in place,
       1.55 mA per op-amp, lead resistors from the GBW achieved.
     - ``stability`` (``gbw_mhz`` printed), ``power`` bench and row ``power``.
   * - The driver's 25 Ohm per side in series with R/16 makes the 12 to 18 dB
       step 5.81 dB.
     - medium
     - Each string plus its switch is R/2^(k+1) - 25 Ohm, switch widths scaled
       with the string conductance so their spread cancels in each step.
     - ``gains`` bench, stretch row ``gain_step`` at every corner.
   * - A 4.53 pF capacitor is beyond one 30 um MIM plate.
     - medium
     - Three MIM units per side at most 30 um a side for every C_k.
     - ``ac`` bench at every corner with the units as built.
   * - The test tap goes dead at slow_cold with 1.8 V devices, and a dead or
       swapped tap passes every locked row.
     - medium
     - lvt devices in both halves of the gate, under 0.5 kOhm over
       VCM +/- 0.4 V at slow_cold.
     - ``tap_block`` row ``tap_ron``, ``taps`` row ``tap_transfer`` (each node
       within 0.5 dB of the datasheet at 100 kHz and 1 MHz), ``testmode`` row
       ``testmode_pin``. The planted fault ``fault_tap_enable`` swaps the
       gates of the input tap, and ``tap_transfer`` must fail with it.
   * - The logic never acts in the whole-circuit run if sources drive the
       switch enables.
     - high
     - The function and testmode benches run ``ola_leapfrog`` with the register
       at gate level in sky130_fd_sc_hd cells, and the testmode bench shifts
       the tester's word for node 3 with gain override 01 through tck, tdi and
       tld.
     - ``function`` and ``testmode`` benches, rows ``function_typical``,
       ``function``, ``testmode_step`` and ``testmode_pin``, and the
       ``testmode_slow`` bench after a 100 us supply ramp, rows
       ``testmode_slow_step`` and ``testmode_slow_pin``.
   * - trst_n floats at power-up with the tester absent.
     - medium
     - Weak pull-downs on trst_n, tck, tld and tdi.
     - ``function`` bench powers up with the tester pins left to their
       pull-downs: rows ``function`` (gain at 2 MHz, so the gain code),
       ``function_bandwidth`` (gain at 7 MHz, so the bandwidth setting) and
       ``function_bus`` (test pins quiet, so the bus is off).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The filter can lock up with every op-amp output at VDD, where the PMOS
       pairs of integrators 2 to 5 are off and the CMFB has no current to steer.
     - high
     - Checked on the op-amp in its integrator loop from that state.
     - ``recovery`` bench at every corner, starting from all op-amp inputs and
       outputs at VDD, row ``recovery``.
   * - The tester reads the main output only through tap 5, a pole near
       2.9 MHz whose spread over process exceeds the 0.5 dB ripple limit once
       corrected with fixed datasheet figures.
     - medium
     - A sixth tap on the filter input, selected by node code 6. The tester
       divides each node's reading by the input's reading at the same
       frequency, so the path's response cancels.
     - ``taps`` bench, row ``tap_ratio``.
   * - Drawing the op-amp removes the estimated wire loads at its pins although
       the wires to the resistors, capacitors and taps stay undrawn.
     - medium
     - Estimates for a cell's own wires go inside its schematic, where
       extraction replaces them. Estimates for wires between cells stay in the
       parent netlist until the parent is drawn.
     - The drawn op-amp carries no estimated wire loads of its own (its
       extraction gives them), while ``ola_filter`` keeps the estimates for
       the wires between cells; every filter bench, with the extracted op-amp.

Review of the input tap
-----------------------

The plan with the sixth tap was worked through again from the requirements
alone, with a nodal model of the leapfrog and ngspice runs of the lvt gate.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The ratio of a node's reading to the input tap's does not cancel the
       path exactly, because the input pins may sit at VCM +/- 0.1 V while the
       integrator outputs sit at VCM, and the gate resistance follows the DC
       level (123 to 267 Ohm at slow_cold for the review's assumed gate of
       lvt 10/0.15 and 40/0.35). With the isolation resistor 15%
       high the residual is 0.16 dB at 8.7 MHz, plus 0.13 dB at three sigma
       from isolation-resistor mismatch.
     - medium
     - The tester's procedure drives the input common mode from the vcm pin,
       which leaves the 0.03 dB of the input tap's own loading. The datasheet
       states the residual as a guard band.
     - ``taps`` bench, row ``tap_ratio`` at 100 kHz and 1 MHz. ``taps_edge``
       bench, row ``input_tap_band_edge`` at 0.88 f3db with input CM +0.1 V at
       every corner, and row ``input_tap_band_edge_mismatch`` (eight samples),
       which stands in for the interleaved isolation units of taps 5 and 6
       until the filter core is drawn.
   * - The ratio is referred to the input pins, but the gain strings absorb
       the driver's 25 Ohm, so a perfect die reads its 12 to 18 dB step
       0.22 dB off from the pins, and the pin level itself moves by 0.39 dB
       between 0 and 18 dB.
     - medium
     - The datasheet gives the pins-referred correction
       20 log((s_k + 25)/s_k) for each code, and the procedure takes a fresh
       input-tap reading at every gain code.
     - Datasheet, test procedure. ``gains_bus`` bench, row
       ``gain_steps_through_bus`` (node 5 over node 6 at 1 MHz with the
       correction, within 0.15 dB of 6 dB).
   * - The plan's register table and port lists still describe five taps.
     - low
     - The project's register, decode, bench and datasheet use six.
     - ``rtl`` bench (every word, code 6 included), ``bus`` bench over nodes 1
       to 6, ``taps`` bench over nodes 1 to 6.
   * - Integrator 1's effective capacitance grows with its input conductance
       through the op-amp's finite GBW, by 1.10 times at 0 dB and 1.45 times
       at 18 dB, so ripple reaches 0.53 dB at 18 dB in the model.
     - medium
     - Not fixed yet. A part of C1 switched with the gain code would hold
       C1 (1 + G/(2 pi GBW C1)) constant.
     - ``ac18`` bench, rows ``ripple_18db`` and ``f3db_18db``.

Review of the first cut
-----------------------

The transistor-level first cut was worked through again with its own benches
and operating points. Figures are from the schematic, by ``signoff sim`` of the
named bench, and the ff, 85 C, 1.62 V case is a corner of its own in a copy of
the configuration outside CI.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The start-up bench loaded ib1 to ib5 with 4/1 PMOS diodes. The op-amp's
       own reference diode is 50/1 with about 20 pF of mirror gates, so ib1
       sat at 0.38 V instead of 0.69 V at tt and the bias sinks were judged
       at another operating point.
     - medium
     - The bench loads each output with an op-amp, whose ibias diode and
       mirror gates carry their junction areas, and prints the smallest
       vds - vdsat of the sinks xmo1 to xmo5 after both ramps and the held
       case.
     - ``startup`` bench at every corner, rows ``startup`` and
       ``startup_sink_margin`` (50 mV). The worst margin is 288 mV at
       slow_cold.
   * - The gm pair of the bias gave ad = as = 0.29 W whatever the finger
       count, which doubled the drain area of the 16-finger devices.
     - low
     - Areas and perimeters follow the finger count as in the other cells:
       nf/2 diffusions on the drain, nf/2 + 1 on the source, 0.29 um each.
     - Every bench that holds the bias. No row checks the areas themselves.
   * - The register's kit cells carried no junction areas.
     - low
     - Not fixed in the sign-off benches. A copy with one 0.29 um diffusion
       each side of every MOS made the testmode load fail at fast_hot,
       because that rule overstates the flip-flops' inner diffusions.
       signoff extracts the kit cells from the kit's layout but simulates
       them from the kit's netlists whatever the configuration says.
     - Listed in ``signoff/pending`` as a tool row. ``make register-cells``
       reruns the testmode bench with the cells extracted from the kit's
       layout; the word loads at all three corners (design notes).
   * - The im3 bench drove 0.1 V a tone a side, so at slow_cold each output
       tone was 191 to 199 mV instead of 200 mV and IM3 read up to 0.8 dB
       better than it is.
     - medium
     - A short AC at 4 and 5 MHz in the same run sets each drive for 200 mV
       differential peak at the output. The bench prints both output tones.
     - ``im3`` bench, row ``im3_tone_level`` (each tone within 2% of 200 mV).
   * - IM3 at slow_cold sat on a cliff, -67.6 dBc with 195 mV tones and
       -51.3 dBc with 200 mV tones, with products at every order, so it moved
       with any small change such as the driver's common mode. The nulling
       devices xmzp and xmzn (lvt, L = 0.15, gate at VDD) had 0.23 V of
       overdrive at VCM and turned off at the top of the output swing, which
       opens the Miller branch at each peak. With linear resistors in their
       place IM3 was -84.6 dBc.
     - high
     - The nulling devices go to W = 4.8 um, L = 0.5 um. Their threshold is
       about 0.1 V lower there, so they stay on over the swing, and their
       resistance spreads 7% over corners instead of 1.7 times.
     - ``im3`` bench, rows ``im3`` and ``im3_common_mode`` (-45 dBc with the
       driver's common mode at VCM and 0.1 V either side), stretch rows at
       -55 dBc.
   * - Ripple at ff, 85 C, 1.62 V read 0.35 dB against 0.20 dB at fast_hot.
       The fold cascodes xmpcp and xmpcn were 154 mV into triode, because the
       vcp diode (1/3, strongly inverted) sat 1.40 V below VDD whatever the
       supply. The input pair had only 0.25 V of vds, since the fold nodes sat
       at 0.55 V.
     - medium
     - The vcp diode is 0.5/1, at the loads' length, so vcp follows their vsg.
       The vcn diode goes from 1 to 1.25 um, which lowers the fold nodes.
       Ripple there is now 0.27 dB. The CMFB pair xmcb is still 69 mV into
       triode in that case, which costs common-mode loop gain only.
     - ``headroom`` bench, row ``headroom_margin`` at the three corners. The
       ff, 85 C, 1.62 V case stays with the other crossings in
       ``signoff/pending``.
   * - Size comments contradicted the numbers. The CMFB pair was said to run
       at the input pair's density but runs 1.5 times denser, the capacitor
       bank's defaults no longer matched the filter, and the lead-resistor
       range was given in several different ways.
     - low
     - Comments corrected. The CMFB pair keeps its size, because its density
       only sets the output common-mode offset, and a wider pair would lose
       vds above cmg at fast_hot. The bank's defaults are integrator 1's. The
       lead-resistor range is stated once, in the design notes.
     - None, documentation only.
   * - The noise bench at fast_hot reached its operating point only through
       ngspice's transient fallback, and row ``dynamic_range`` was shown as
       met on it. The cause is the gate-level register: .op and .ac of the
       same deck converge, but .noise fails gmin and source stepping even
       from nodesets at the converged solution, and converges at once
       without the register.
     - medium
     - The noise bench runs the filter core with its controls at the cleared
       register's levels, as the bus and taps benches do. DR at fast_hot is
       67.41 dB on the converged point, as through the fallback.
     - ``noise`` bench at every corner, row ``dynamic_range``. Its log shows
       gmin stepping completed at all three corners.
   * - Estimated wire loads were missing inside the op-amp (Miller, fold and
       nulling nodes) and on nets between cells (the C_k joints, ib1 to ib5,
       vcm, the tap mid nodes).
     - medium
     - Labelled estimates at about 0.1 fF/um were added between cells (3 fF
       at each C_k joint, 40 fF on each bias line, 60 fF on vcm) and in
       ``ola_tap`` (2 fF on each mid node). The op-amp's own estimates
       (about 0.1 pF in all) were run once on the schematic (stability
       59.0, 63.7 and 52.6 deg at tt, slow_cold and fast_hot) and then
       replaced by the drawn op-amp's extraction, which found 2.39 pF, most
       of it inside the large devices.
     - ``stability`` and ``ac`` benches with the extracted op-amp in all five
       positions at every corner.

Full run with the drawn op-amp
------------------------------

The first full sign-off run with the extracted op-amp in all five integrators
(``.ci/run`` on a clean clone) missed two project rows and took about 70
minutes. Figures are from ``signoff sim`` of the named bench with the extracted
op-amp.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - ``headroom_margin`` read -59.5 mV at fast_hot and -33 to -60 mV at every
       corner. The bench judged every MOS of the extracted netlist, and the
       worst were the input pair's dummies, with gate, drain and source on
       tail, which carry no current.
     - medium
     - The headroom bench leaves out a device whose drain, gate and source
       are one net; the schematic has none. The margin is then 69.2, 63.4
       and 53.8 mV at tt, slow_cold and fast_hot, the worst device the CMFB
       pair's xmcb.
     - ``headroom`` bench at every corner, row ``headroom_margin``;
       ``tests/test_headroom.py`` holds the dummy rule.
   * - ``input_tap_band_edge_mismatch`` read 0.223 dB against 0.2 dB on node 5
       at tt. The spread was the mismatch of the taps' narrow 0p35 isolation
       units (one sigma 0.05 to 0.07 dB a node on the schematic).
     - medium
     - Each tap's isolation is three res_high_po_1p41 units of l = 68.25 um,
       the same 16 kOhm, with 18 times the area. The spread fell to
       0.006 to 0.014 dB and the worst of 8 samples to 0.120 dB.
     - ``taps_edge`` bench, rows ``input_tap_band_edge`` and
       ``input_tap_band_edge_mismatch`` (8 samples at tt).
   * - Magic writes every finger of the drawn op-amp as a device (403 MOS
       against the schematic's 32 at the time), which made the filter's transients
       about five times slower and the run about 70 minutes long.
       Merging fingers with ngspice's m would give a device one mismatch
       draw of a single finger's spread, since the kit's mismatch term
       scales with 1/sqrt(w l mult) of an instance.
     - medium
     - ``make extract`` merges each device's parallel fingers into one
       instance in the schematic's form (w the total, nf the count, the
       junction areas and perimeters summed) and keeps every extracted
       capacitor; signoff matches that netlist against the schematic and
       Magic's capacitance before it simulates it.
     - ``tests/test_merge_fingers.py``; the ac, stability and function
       benches at tt read the same within 0.3 degrees and 0.001 dB
       finger by finger and merged (design notes).


Structure repairs after the first cut
-------------------------------------

The first cut's sources were read again for structure. None of these changes
moves a device or a node of the circuit, so each is held to giving the same
figures as before. The comparison runs are ``signoff sim`` of the named
benches at tt on the drawn op-amp, before (commit e6e244a, clean-clone
``.ci/run``) and after (commit 4a72943), and one full sign-off run after.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - ``ola_filter`` repeated one integrator five times, with the lead
       resistor's length formula written twenty times and the capacitor bank
       instantiated with its sizes by hand each time.
     - low
     - ``ola_integrator`` holds the op-amp, the lead resistors, the three MIM
       units a side and the capacitor bank, with the unit side and the lead
       resistance as its two parameters; ``ola_filter`` places it five times
       and keeps the filter resistors, which are the leapfrog's wiring. The
       stability bench now probes the op-amp inside the chosen integrator
       through a probed copy of ``ola_integrator``, and the headroom bench
       names devices by their new paths.
     - ``ac`` (with its 8 mismatch samples), ``stability``, ``headroom`` and
       ``capbank_block`` at tt: every figure equal to the last printed digit
       (f3db 9.83817 MHz, worst sample 9.81097 MHz, PM 51.99 deg, headroom
       69.17 mV). ``tests/test_stability.py`` and ``tests/test_headroom.py``
       hold the new paths. The full ``make signoff`` at commit c4b8bed
       gave 122 of the 131 values of the run of e6e244a exactly, every
       mismatch sample included. The other nine, tap_transfer, testmode_pin
       and testmode_slow_pin at the three corners, moved by 0.0006 dB each,
       because the model's test path now takes the taps' isolation as
       16 kOhm / 3 instead of 5.33 kOhm.
   * - New names used short forms: ``wgm``, ``kgm``, ``wf1`` and ``wf2`` in
       the bias, ``cw``, ``cl``, ``rz`` and ``llead`` in the capacitor bank,
       ``ovr``, ``bw_ovr`` and ``gain_ovr`` in the register.
     - low
     - They are ``gm_width``, ``gm_ratio``, ``finger1`` and ``finger2``;
       ``side``, ``lead`` and ``lead_length``; ``override``,
       ``bandwidth_override`` and ``gain_override``. Port names that the pin
       table fixes (bw5, g0 to g3, tap1 to tap6, bus_off) stay.
     - ``make check-netlist`` (the gate-level netlist regenerated from the
       renamed RTL), ``make rtl-figures`` (0 failures, 0 unknowns after
       reset), ``testmode`` at tt (step 5.9496 dB, pin error 0.013 dB, as
       before), ``capbank_block`` and ``startup`` at tt as before.
   * - Benches repeated each other's lines: the two fixtures their driver,
       output and pin loads; ``taps`` and ``gains_bus`` the supply and drive
       of ``filter_drive.spice``; the function, tester and power runs from a
       supply ramp the same three pin sources; the start-up bench the sink
       measurement once for each of five sinks.
     - low
     - ``fixture_loads.spice`` holds the loads of both fixtures,
       ``pins_default.spice`` the 10 MHz, 0 dB pins of the three ramp runs,
       ``taps`` and ``gains_bus`` include ``filter_drive.spice``, and the
       start-up bench measures the five sinks in one loop.
     - ``startup``, ``taps``, ``gains_bus``, ``power``, ``function``,
       ``recovery``, ``testmode`` and ``bus`` at tt, every figure as before
       (for example power 13.513 mW, tap error 0.015395 dB, sink margin
       505.93 mV, gain step through the bus 0.019866 dB).

Second review of the design
---------------------------

The netlists, the layout, the model and the documents were read again against
the corner crossings and the tuning loop that comes next, which raises every
integrating capacitor to as much as 1.46 times nominal. Figures at the
crossings are in the corner crossings record, and those at the three corners
on the verification page.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - ``make main`` on a fresh clone stops at the function bench, because
       nothing builds the drawn op-amp's extraction first.
     - high
     - ``main`` depends on ``extract``, and README says that the designer's
       one-bench loop needs ``make extract`` once.
     - Both README commands on a fresh clone with an empty HOME.
   * - ss, 85 C, 1.62 V, R and C low: 30.3 degrees on op-amp 5 in the 5 MHz
       setting. The nulling devices have their gate on VDD, so their
       resistance rises from about 750 to 1280 Ohm while gm2 hardly moves,
       and the zero falls inside the loop.
     - high
     - The nulling gate comes from a diode-connected copy with its source on
       the same output, fed by 10 uA from the reference mirror, so the
       resistance follows 1/gm2 over corners and over the swing. The fold
       cascodes are narrower, which moves the fold pole up.
     - ``stability`` at the thirteen crossings (corner crossings record) and
       the three corners (row stability).
   * - ff, 85 C, 1.62 V: the CMFB pair 69 mV into triode. ss, 85 C, 1.62 V,
       R and C low: xmcps at 12 mV, because the vcp diode runs at 36 times
       the fold loads' current density. ff with R and C high: the fold loads
       at 35 to 44 mV.
     - high
     - CMFB pair on a vdd n-well at L = 0.5 um, the vcp diode under a copy of
       the loads' source resistor near their current density, and fold loads
       twice as wide.
     - ``headroom`` at the crossings and the three corners (row
       headroom_margin).
   * - The headroom bench skipped every device with its gate on a supply,
       which is the nulling device that once turned off at the top of the
       swing.
     - medium
     - The bench judges the nulling devices' overdrive with each output
       driven 0.25 V above VCM, and fails on any other device whose gate is
       on a supply.
     - Row headroom_margin, and ``tests/test_headroom.py``.
   * - The tuning codes load each op-amp with up to 1.46 C_k (2.9 C_k in the
       5 MHz setting) exactly where the margin is lowest, and no bench could
       show it before the trim arrays exist.
     - medium
     - Before the trim arrays a bench parameter, ``cscale``, multiplied every
       integrating capacitor and divided its lead (design notes); with the
       arrays in place the stability bench takes the trim code instead, and
       runs codes 0, 26 and 63.
     - ``stability`` at codes 0, 26 and 63 at the three corners (rows
       stability and cm_stability), and ``stability_code63`` at the crossings
       and the three corners (corner crossings record).
   * - With the mended op-amp drawn and extracted, the common-mode loop of
       op-amp 5 kept only 42.5 degrees at ss, -40 C, 1.62 V with R and C low
       (56.7 on the schematic), because the wider CMFB pair raised the loop's
       gain and the wiring on cmg added a pole.
     - high
     - The CMFB pair's degeneration is three times longer (about 3.6 kOhm),
       which lowers the loop's crossover.
     - ``stability`` and ``stability_code63`` at the crossings (corner
       crossings record).
   * - The layout put drains on the outer columns, so fp carried 32% more
       junction than the schematic, and the CMFB row sat between the pair
       and the sinks.
     - medium
     - Sources on the outer columns of the pair, sinks, cascodes and output
       devices, with the sinks and cascodes directly under the pair.
     - ``scripts/net_capacitance.py`` on the extraction: merged xm1p drain
       23.2 um2 as in the schematic (design notes, Op-amp layout on the fold
       nodes).
   * - Every p-side net carried more wiring than its n-side twin, and inn
       coupled 3.1 fF to fp against 0.2 fF from inp to fn, because each
       channel ordered its tracks by first appearance.
     - medium
     - Each channel's tracks read the same backwards with p and n exchanged,
       twin trunks sit at mirrored positions, and the fold loads and sinks
       are interleaved in two-row quads.
     - ``scripts/net_capacitance.py``: 0.29 and 0.26 fF (design notes).
   * - The block row fed the op-amp an ideal 25 uA and loaded it as in the
       10 MHz setting, so it read 6 degrees above op-amp 5 in place.
     - medium
     - ``ola/opamp_loop.py`` runs the drawn op-amp as op-amp 5 in the whole
       filter, biased from ``ola_bias``, 5 MHz setting, tap on, with the
       other four op-amps on their schematic.
     - Row loop_phase_margin against the stability bench's op-amp 5 in the
       5 MHz setting: 56.44, 59.52 and 50.80 degrees against 56.6, 59.6 and
       51.0 at tt, slow_cold and fast_hot (full sign-off run at commit
       1b2fe7e).
   * - Nothing checked the placement's matching: equal centroids, dummies at
       both ends and mirrored twins, which LVS cannot see.
     - medium
     - ``scripts/placement_check.py`` reads the script's tables.
     - ``tests/test_placement_check.py`` with the planted swap
       ``tests/faults/layout_pair_swap.patch``, which LVS accepts and the
       check refuses.
   * - The model carried 15 fF on each summing node against about 160 to
       230 fF of op-amp input in place, so its ripple was 0.04 to 0.09 dB
       low.
     - medium
     - The model bench measures each op-amp's input, the idle banks, the
       gain bank and the bank switch at the corner, and the model uses them.
     - Row model_ripple_agreement (at most 0.01 dB), and the model's
       ripple without the op-amp inputs misses it at all three corners
       (design notes, Model ripple).
   * - fault_circuit_model failed only the transistors' ripple, so CI never
       showed that it moves a figure of the model.
     - medium
     - Row model_ripple on the model's own ripple, and a second fault entry
       with the same patch.
     - Fault ``fault_circuit_model_figure`` in every sign-off run.
   * - The model checked the lead resistors against the filter netlist but
       not the MIM sides.
     - low
     - The model bench checks both and fails with the differing values.
     - ``tests/test_model.py``.
   * - The localisation's 2% tolerance came from three nominal dies. With
       mismatch at slow_cold, 143 of 240 healthy dies would be called
       faulty.
     - high
     - The tolerance is 5%, from the mismatch run's spread. Two of the five
       planted slips (integrators 3 and 4) then pass and stay listed as
       misses.
     - ``make locate`` (fault localisation record), and the listed misses in
       ``tests/test_localisation.py``.
   * - The flow bench read neither check_setup nor the electrical checks, so
       a dropped constraint or a slew, capacitance or fanout violation would
       pass. check_setup did report trst_n without an input delay.
     - medium
     - The timing script writes both reports between a header and an end
       line, the flow figures fail on a cut report, and trst_n has the
       tester's input budget.
     - Rows flow_constraints and flow_electrical, and
       ``tests/test_flow_figures.py``.
   * - The RTL bench's count of checks was printed but held to nothing, so a
       shortened bench would pass.
     - low
     - Row rtl_checks.
     - Every sign-off run.
   * - The 18 dB string absorbs the driver's 25 Ohm, and nothing told a user
       what another source does.
     - low
     - The datasheet gives the gains at 0, 25 and 50 Ohm.
     - ``gains`` with ``--at rdrv=0,50`` at the three corners (datasheet).
   * - The tap-enable fault carried an old copy of ``ola_tap``, so it was two
       changes, not one slip.
     - low
     - Remade on the current cell, with only the gates swapped.
     - Fault ``fault_tap_enable`` (tap error 117 dB at tt).

Review of the tuning loop
-------------------------

The plan's tuning section was reviewed against the specification before the
loop was built, with runs of the kit's switch devices and of the replica on
ideal passives. Power-down, reviewed at the same time, comes with the
power-down mode and is not built yet. Figures in the last column name the
bench that gives them; the tuned corner at every corner is on the verification
page.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - Tester absent, trst_n on its pull-down: a tuner reset by trst_n
       never runs, the code stays at 26, and ff with R and C high stays at
       7.21 MHz.
     - high
     - The tuner has no trst_n input. It is reset by rst_n, the radio's
       power-on reset, released through two flops on fref. trst_n clears
       only the test register.
     - ``function`` bench: trst_n on its pull-down, rst_n released, a
       tuning run on fref, then the tones; row function_tune_done, and the
       code and the 7 MHz gain in its record.
   * - ss, -40 C, 1.62 V: an nfet switch at the replica's charging node,
       near 1 V at the decision, rises to about 200 kOhm and moves the tuned
       corner by -3% at code 29, and by 3.3% between 1.62 and 1.98 V.
     - medium
     - Each branch of the replica's capacitor is switched at its bottom
       plate to vss, so the switch keeps its whole gate drive.
     - ``replica`` bench: time to threshold against ideal capacitors at
       codes 0, 26 and 63, at tt, slow_cold and at ss, -40 C, 1.98 V (row
       replica_time_error, at most 0.27%).
   * - A five-bit array of 0.76 to 1.44 saturates at code 0 at ff with R and
       C high (9.47 MHz), the search's error is one-sided, and the budget
       left out the divider and the string.
     - medium
     - Six bits, 0.675 to 1.4625 with code 26 nominal; the crossing placed
       half an LSB above the code for 10.0 MHz; divider and string terms in
       the error budget.
     - ``tune`` bench at tt, slow_cold and fast_hot with four mismatch
       samples at tt (rows tune_f3db and tune_f3db_mismatch), the tuned
       column of the corner crossings record, and the tuned yield of the
       model records.
   * - ss, 85 C, 1.62 V, R and C low: tuning raises op-amp 5's capacitor
       towards the top code, where the margin was already thinnest.
     - medium
     - The op-amp was mended before the loop, and stability is run at
       codes 0, 26 and 63.
     - ``stability`` at codes 0, 26 and 63 (rows stability and
       cm_stability), and ``tune_stability`` at the code each crossing's
       run finds (corner crossings record).
   * - With one code bus, the replica sits at the filter's code during a
       run, reads below on every trial and returns code 0.
     - medium
     - ``ola_tune`` drives a trial bus that only the replica sees, and
       moves the filter's code once, at the end of the run.
     - ``tune`` bench: ola_replica and ola_tune at gate level together,
       six charges of 16 periods counted on the transistors' record.
   * - fref stops mid-charge: the tuner freezes with charge high and the
       divider draws current until fref returns.
     - low
     - The datasheet asks for fref until tune_done rises, and the last good
       code stays on the filter while the tuner waits.
     - RTL bench (row rtl_bench): fref stopped with the clock high and low
       inside a run.
   * - The documents gave the 18 dB ripple with no code; at the code a tuning
       run sets it fails 0.5 dB at slow_cold.
     - medium
     - The 18 dB rows name the nominal code 26.
     - ``ac18`` bench at code 26, rows ripple_18db and f3db_18db.
   * - The two capacitors that set the comparator's power-up state were
       ideal elements, not kit devices.
     - low
     - Each is the kit's smallest MIM square, bottom plate on the rail.
     - ``powerup`` bench, rows powerup_above and powerup_idle_current, 1 us
       and 100 us supply ramps.
