Design description
==================

OLA Leapfrog is the channel filter of a 2.4 GHz receiver's baseband. We built it
as an active-RC leapfrog of the doubly terminated fifth-order 0.1 dB Chebyshev
ladder, on the kit's 1.8 V devices, with a 10 MHz corner that is not trimmed, a
5 MHz setting, four gains and a test bus that puts any integrator on two test
pins while the filter runs. This note explains why the circuit looks the way it
does. The pins, settings and the tester's procedure are in the datasheet, and
the failures met on the way are in the design notes.

The sign-off figures at each corner are on the verification page, from the last
full sign-off run, and any other figure here names the run that made it.

Leapfrog synthesis
------------------

The prototype is the ladder of Wang, Wu and Huang, "A 3rd/5th Order Active RC
Chebyshev Analog Baseband Low-Pass Filter With Reconfigurable Bandwidth and
Gain", Section III.B: a source resistance, series L1, shunt C2, series L3, shunt
C4, series L5 and a load resistance, with g = 1.14681, 1.37121, 1.975, 1.37121
and 1.14681 and both terminations equal. We take one state variable for each
reactive element, the current of each inductor and the voltage of each
capacitor. Multiplying the currents by a scaling resistance R turns all five
into voltages v1 to v5, and the ladder's equations become five integrations,

.. math::

   s g_1 v_1 = \omega_p (u - v_1 - v_2), \quad
   s g_2 v_2 = \omega_p (v_1 - v_3), \quad
   s g_3 v_3 = \omega_p (v_2 - v_4),

   s g_4 v_4 = \omega_p (v_3 - v_5), \quad
   s g_5 v_5 = \omega_p (v_4 - v_5),

where u is the source voltage and the output is v5. Each reactive element is now
one integrator with a time constant g_k / omega_p, and each term on the right is
a resistor R into that integrator's summing node. The two terminations are the
-v1 and -v5 terms, a resistor R from each end integrator's own output back to
its input. They damp integrators 1 and 5, and the middle three are lossless.

Every integrator is fully differential, with each integrating capacitor taken
from a summing node to the opposite output. A resistor from the positive output
of integrator j to the positive summing node of integrator k then adds +v_j, and
the same resistor from the negative output adds -v_j. So each sign in the
equations is a choice of wire, and no inverting stage is needed. For example,
the -v2 input of integrator 1 is ``xr12pa`` from ``o2n`` to ``s1p``, and its
damping is ``xr11pa`` from ``o1n`` to ``s1p``.

========== ============== ================= ======================
Integrator Element        Inputs (each R)   Damping
========== ============== ================= ======================
1          L1 = 1.14681   gain bank, -v2    R from its own output
2          C2 = 1.37121   v1, -v3           none
3          L3 = 1.975     v2, -v4           none
4          C4 = 1.37121   v3, -v5           none
5          L5 = 1.14681   v4                R from its own output
========== ============== ================= ======================

At DC the equations give v5 = u / 2, the 6 dB loss of a doubly terminated
ladder. The source resistance appears twice in the first equation: as the
damping of integrator 1 and as the input branch that carries u. We keep the
damping at R and build the input branch as the gain bank, whose string of R/2
gives back the 6 dB, so the 0 dB setting has unit gain.

Scaling R and C
---------------

Every filter resistor is R = 8 kOhm, two 16 kOhm res_high_po_0p35 units (l =
15.11 um) in parallel, each a separate instance so that each draws its mismatch
separately. The time constants then come from the capacitors alone, C_k = g_k /
(omega_p R), where omega_p is the ripple-band edge, the -3 dB corner divided by
1.1347 for this ladder. For a corner of 9.84 MHz the ideal ladder wants 2.63,
3.15 and 4.53 pF per side for the 1.14681, 1.37121 and 1.975 elements.

The op-amps and lead resistors move the corner away from the ideal ladder's, and
the target is the simulated corner at tt. So we scaled all five capacitors once,
by about 0.97, which brought the schematic's corner at tt to 9.82 MHz (as the
filter netlist records). The extracted op-amp later moved it by less than 0.2%
(9.838 MHz in the sign-off run), and we did not re-centre again. Each C_k is
three square MIM units a side, which keeps the plates under 30 um and carries
the perimeter term in the unit count. A 20.47 um unit is 850 fF at tt
(``rc_unit`` bench of the corner crossings record).

========== =============== ============== =================
Integrator Unit side (um)  C_k per side   Lead Rz_k (Ohm)
========== =============== ============== =================
1          20.47           2.55 pF        189
2 and 4    22.41           3.05 pF        158
5          20.47           2.55 pF        189
3          26.92           4.40 pF        125 (109 by the rule)
========== =============== ============== =================

Why the narrow unit
~~~~~~~~~~~~~~~~~~~

The -3 dB frequency must stay between 8.0 and 12.5 MHz at every process corner
with no trim, which is a window of 1.5625. The RC product of one resistor unit
and one MIM unit is 1.205 times its tt value at slow_cold and 0.803 at fast_hot
(corner crossings record), a spread of 1.50, so there is only about 2% left at
each end. res_high_po moves by about +14% and -15% with its sheet corner, but
the ss and ff models also widen and narrow the poly by 11 nm, and at the locked
corners this works against the sheet term. On a 0.35 um body it is worth about
3%, three times as much as on a 1 um body, which spreads 1.56 and fails the
window. So the filter resistors all use the narrow unit. The sign-off run reads
9.838, 8.156 and 12.26 MHz at tt, slow_cold and fast_hot.

The integrator
--------------

Each integrator is one subcircuit, ``ola_integrator``, placed five times in
``ola_filter``. It contains the op-amp, two lead resistors and three MIM units
on each side, a trim array, and the capacitor bank for the 5 MHz setting. Its
ports are the summing nodes (sump, sumn), the outputs (outp, outn), vcm, ibias,
bw5, the trim code (trim5 to trim0) and the supplies, and its two size
parameters are ``side`` (the MIM unit's side of C_k) and ``lead`` (Rz_k) from
the table above. The input
and damping resistors stay in ``ola_filter``, because they are the wiring of the
leapfrog.

Lead resistors
~~~~~~~~~~~~~~

An op-amp of finite bandwidth gives its integrator excess phase. If the loop
gain of the op-amp in place falls as omega_c / s, the closed integrator is the
ideal one times 1 / (1 + s / omega_c), a lag of about omega / omega_c. A lag in
an integrator acts as negative damping, so it raises the Q of the leapfrog's
loops and peaks the passband near the band edge. The rule that the
gain-bandwidth should be ten times the filter's bandwidth (Park, Kim and Ahn,
"An 880 / 1760 MHz Dual Bandwidth Active RC Filter for 60 GHz Applications",
Section II.B) is not enough for a fifth-order Chebyshev. With op-amps of
300 MHz, thirty times the corner, the model gives 1.7 dB of ripple for the plain
leapfrog (design notes, ripple without lead resistors).

A resistor Rz_k in series with C_k turns the feedback impedance into (1 + s Rz_k
C_k) / (s C_k), a zero that leads by omega Rz_k C_k. With Rz_k = 1 / (2 pi f_c
C_k) the lead and the lag cancel to first order. The same model run gives
0.17 dB of ripple with the lead resistors of that rule (the filter model of
``ola/model.py`` with ideal passives and five op-amps of DC gain 1000 and one
pole at 300 MHz GBW, the case that ``make test`` runs; 1.71 and 0.175 dB at
commit 5849a7c). Note that f_c is the crossover of
each op-amp's loop in place, with the filter's resistors and capacitors around
it, not the op-amp's open-loop GBW. We used 330 MHz, the in-place crossover at
tt, which the ``stability`` bench reads as 333 MHz on the schematic after the
last change to the nulling devices (design notes, commit 23bce0b).

As an example, take integrator 1 with C_1 = 2.55 pF. Then Rz_1 = 1 / (2 pi x
330 MHz x 2.55 pF) = 189 Ohm. At the 9.84 MHz band edge the op-amp's lag is
about 9.84 / 330 = 0.030 rad, or 1.7 degrees, and the zero of 189 Ohm with
2.55 pF leads by 2 pi x 9.84 MHz x 189 Ohm x 2.55 pF, the same 0.030 rad.
Integrator 3 has the largest capacitor and the smallest lead, 109 Ohm by the
rule.

Integrator 3 is the exception, at 125 Ohm, and the reason lies at integrator
1. Its summing node also takes the gain bank's string, which at 18 dB is R/8,
so the feedback factor of op-amp 1 falls and its loop gain near the band edge
with it, and the response sags from 7 to 9 MHz. With the rule's leads the trim
arrays' added summing-node load took the 18 dB ripple at fast_hot to 0.507 dB
against the row's 0.5. A larger Rz_1 lifts the band edge, but 215 Ohm and more
moved op-amp 1's crossover between the 10 and 5 MHz settings past the 15 % row
at code 0 and fast_hot (stability decks of op-amp 1 with Rz_1 swept from 189
to 255 Ohm, where the shift grew from 14.68 to 15.69 %). The bank halves the
lead with the capacitor in the 5 MHz setting, the likely source of the
dependence on Rz_1; that reading was not separated by a run. A larger lead in
integrator 3, the middle of the ladder, lifts the band edge as well and leaves
op-amp 1 alone: at 125 Ohm the ripple at 18 dB and code 26 reads 0.407, 0.435
and 0.453 dB at tt, slow_cold and fast_hot, the 18 dB corner at slow_cold 8.016
MHz, and op-amp 3's crossover moves by 8.6 % at code 0 and fast_hot (design
notes, Leads for the 18 dB setting and the crossover shift).

The leads are 125 to 189 Ohm, which the narrow unit cannot reach (its contact
heads alone are about 0.9 kOhm). Each lead is therefore two res_high_po_5p73
units in parallel. They are the same poly as R, so to first order Rz_k C_k moves
with RC over corners, as 1 / f_c does (next section).

Bias and bandwidth tracking
---------------------------

The lead resistors only cancel the lag if f_c moves with the filter's RC. A
fixed GBW against an RC that spreads 1.5 times would leave either the fast or
the slow end uncompensated. We get the tracking from a constant-gm reference in
``ola_bias``.

The reference's gm device ``xmp1`` is the input pair's lvt PMOS at L = 0.35 um,
42 um wide so that it runs at the pair's current density (0.6 uA/um). Its
partner ``xmp2``, K = 8 times wider (``gm_ratio``), is degenerated by three filter units in parallel (5.33 kOhm).
The loop settles where gm of ``xmp1`` times that resistance is a constant, so gm
goes as 1/R. Five 1:1 NMOS sinks hand the current (25 uA at tt) to the five
op-amps, whose reference diodes mirror it into the input pair's tail. The input
pair then has gm1 ~ 1/R as well, and with MIM Miller capacitors GBW = gm1 / C_c
goes as 1 / (R C), the same product as the filter's time constants.

Two details carry most of the accuracy. At L = 0.35 um the lvt device has strong
DIBL, so ``xmc1`` and ``xmc2``, copies of the gm pair, hold both of its devices
at the same Vds, and the op-amp's mirrors are regular pfet_01v8 at L = 1 um,
which keep their ratio within 2% where lvt copies at 0.5 um lost a quarter of
it. With both, gm1 R stays within -1.7% and +2.2% of tt, and the in-place
crossover is 333, 282 and 404 MHz at tt, slow_cold and fast_hot, so GBW times
the RC factor stays within 4% of tt (design notes, stability bench on the
schematic). A weak start-up device kicks the reference from the all-off state,
and the ``startup`` bench reads 25.27, 18.5 and 34.17 uA after both ramps.

The tracking has a limit. The second stage's pole, its gm over the output load,
does not follow RC. Where R and C are low and the transistors slow, the
crossover rises as designed but the second pole does not, and the phase margin
shrinks. In the corner crossings record (``make crossings`` at commit 5489db5,
extracted op-amp) the smallest differential margin is 45.6 degrees, on op-amp
5 in the 5 MHz setting at ss with R and C low, 85 C and 1.98 V, both with every
integrating capacitor at code 63 and at the code 52 that a tuning run finds
there, against the stability row's 45 degrees. Every crossing holds the row,
but with little to spare where R and C are low and the devices slow. A Miller
capacitor that follows C less, or more second-stage current, would give
margin back at some cost in GBW at the slow end.

Op-amp and common-mode feedback
-------------------------------

``ola_opamp`` is a two-stage Miller op-amp. The first stage folds the lvt PMOS
input pair (160/0.35 um, 200 uA tail) into NMOS sinks, with NMOS and PMOS
cascodes over lvt PMOS fold loads. We folded because a plain two-stage with this
pair reached only about 47 dB (gm/gds of the pair is about 10), and a telescopic
stage did not fit at fast_hot. The folded stage gives 78 dB in place at tt
(design notes, schematic). The second stage is an NMOS common source (80/0.3 um)
on a 1000 um PMOS load of about 0.5 mA per side. Each 0.47 pF MIM Miller
capacitor runs from the cascode node through an lvt NMOS in triode (23.6/0.8 um)
on the output side. Its gate comes from a small diode-connected copy (2/0.8 um)
whose source sits on the same output and which a 10 uA PMOS from the reference
mirror feeds. Both devices have one threshold, so the nulling device's overdrive
is the copy's, which follows the output stage's, and its resistance stays near
5.9/gm2 over corners and over the swing. With the gate tied to VDD, as first
built, the resistance ran from 420 to 1290 Ohm with supply and temperature and
the zero moved into the loop at the slow, hot, low-RC crossings (design notes, Op-amp
over the corner crossings). Source degeneration on the sinks and loads keeps the
input noise near 6.1 nV/rtHz at 10 MHz with a 1/f corner near 250 kHz (design
notes, schematic).

The common-mode loop senses the outputs with two 200 kOhm res_high_po_0p35
resistors, each bypassed by 80 fF, into ``cms``, with 160 fF to ground. The VCM
pin goes through a copy of that network into ``cmr``, so both inputs of the
error amplifier see the same transfer and the pin carries no DC current. The
error amplifier is an lvt PMOS pair with NMOS diode loads. Its sense side
(``cmg``) sets the folding sinks alone, and its other side (``cma``) steers part
of the fold loads' current, which then rises when the outputs sit high and falls
when they sit low. Together with the sinks this brings the outputs back to VCM
from either rail, even with the input pair cut off, which the ``recovery`` bench
shows from all op-amps at VDD. The error amplifier's pair has its n-well on VDD and L = 0.5 um, which raises
its threshold so that its source stays high enough above ``cmg`` at ff and
1.62 V. The margins of both loops in place at each corner, at trim codes 0,
26 and 63, are on the verification page (rows stability and cm_stability), and
at the corner crossings in the corner crossings record.

VCM is 0.36 VDD (0.58 V at 1.62 V, 0.65 V at 1.8 V), tapped from a divider of 25
filter units and decoupled by 7.2 pF of MIM. It answers the first row of the
design review. An integrator holds its op-amp's inputs near its output level, so
one VCM must suit both. At ss, 1.62 V and -40 C the regular 1.8 V PMOS has
\|Vth\| = 1.10 V, which leaves a pair and its tail no room at any VCM. The lvt
pair (\|Vth\| = 0.65 V there), with its n-well on the common source, fits under
VDD with VCM near a third of the supply, and the lower rail then sets the output
swing. The ``headroom`` bench holds every saturated device 50 mV past Vdsat and
every virtual-ground switch at 50 mV of overdrive, with the input common mode
0.1 V either side of VCM at 18 dB (row headroom_margin), and also the nulling
devices' overdrive with each op-amp output driven 0.25 V above VCM.

Capacitor and gain banks
------------------------

The capacitor bank (``ola_capbank``) is a full copy of one integrator's
capacitor at the same code, a fixed part of three units a side and its own trim
array (see Trim arrays below). Its pair of 5p73 lead resistors is shortened for
its series switch, an lvt NMOS whose 44 Ohm is 30 Ohm scaled to the fixed part. As in Wang, Wu
and Huang, Section III.C, doubling every C_k halves the corner. The copy's
bottom plate is on the op-amp output and its switch is at the virtual-ground
end, where it needs no complement. When the bank is off, a small transmission
gate shorts the copy's top plate to the output. The idle copy then carries no
charge and hangs no load on the op-amp. A copy held at VCM through its switch
would drop the in-place GBW by about 1.6 times (design review, review of the
plan). The in-place crossover changes by 7.1, 6.3 and 8.4% between the settings,
against 15%, and the 5 MHz corner reads 4.989 MHz at tt.

Trim arrays
~~~~~~~~~~~

Every integrating capacitor, and its copy in the bank, is 0.675 C_k fixed plus
the code times C_lsb = 0.0125 C_k, so codes 0 to 63 give 0.675 to 1.4625 C_k
and code 26 (011010) gives exactly C_k. The fixed part keeps three units a side,
each sized to a third of 0.675 C_k, and its lead is Rz_k / 0.675. The rest is
``ola_trimbank``, placed once in each integrator and once in each bank, with six
binary branches a side. Each branch has its own MIM unit and its own lead, so
its time constant is Rz_k C_k and the phase lead does not move with the code.
As in the bank, each branch is switched at the virtual-ground end by an lvt
NMOS in series with its lead, and a small transmission gate shorts the idle
branch's top plate to the output. The switch is part of the lead, scaled with
the branch as the bank's 30 Ohm switch is, so the poly is 80 (Rz_k - 30) / b
for a branch of b C_lsb.

.. list-table::
   :header-rows: 1

   * - Branch
     - Capacitor
     - Switch
     - Lead resistor (Rz_k = 125 to 189 Ohm)
   * - trim0
     - 1 C_lsb
     - 0.6 um, 2400 Ohm
     - 0p35, 7.6 to 12.7 kOhm
   * - trim1
     - 2 C_lsb
     - 1.2 um, 1200 Ohm
     - 0p35, 3.8 to 6.4 kOhm
   * - trim2
     - 4 C_lsb
     - 2.4 um, 600 Ohm
     - 1p41, 1.9 to 3.2 kOhm
   * - trim3
     - 8 C_lsb
     - 4.8 um, 300 Ohm
     - 1p41, 0.95 to 1.6 kOhm
   * - trim4
     - 16 C_lsb
     - 9.6 um, 150 Ohm
     - 5p73, 475 to 795 Ohm
   * - trim5
     - 32 C_lsb
     - 19.2 um, 75 Ohm
     - two 5p73 in parallel, 238 to 398 Ohm

Each MIM side comes from the kit's model, whose capacitance is ca (w + dw)^2
with dw the edge bias ``sw_cap_mim_dw``, so a side of sqrt(share) (side + dw) - dw
gives exactly its share of C_k. Each resistor length comes from the unit's
resistance at tt (963.3 + 994.94 l for 0p35, 277.88 + 230.31 l for 1p41 and
72.76 + 56.64 l for 5p73, in Ohm with l in um). The bank's own fixed switch is
scaled to 0.675 of 48 um as well (32.4 um, 44 Ohm), and its branches are on only
while both en and trim[i] are high, through a NAND and an inverter for each bit
inside the bank.

The code reaches every integrator through the ports trim5 to trim0 of
``ola_filter``. In ``ola_leapfrog`` they come from the test register, which
passes the tuner's code, or trim_ovr when trim_sel is set. The fixture of the
core benches sets ``.param code=26`` and drives the pins from it. The
``stability`` bench runs codes 0, 26 and 63 (``--code`` takes a list), and the
``headroom`` bench runs at code 63, where every trim switch is on and judged.

The gain bank (``ola_gainbank``) has four one-hot strings a side, selected by g0
to g3 and switched at the virtual-ground end (Section III.D of the same paper).
Each string plus its switch is R / 2^(k+1) less the driver's 25 Ohm, so 3975,
1975, 975 and 475 Ohm for 0, 6, 12 and 18 dB. The strings are 3, 7, 16 and 34
whole units in parallel plus one shorter unit that absorbs the switch and the
driver, since no count of whole units meets those totals. The switch widths go
1:2:4:8 with the string conductance (6, 12, 24 and 48 um), so their spread over
corners cancels in each 6 dB step. The largest step error is 0.020, 0.028 and
0.013 dB at tt, slow_cold and fast_hot. The 18 dB setting is the tightest case,
because the low input resistance raises the noise gain of op-amp 1. Its ripple
at code 26 reads 0.407, 0.435 and 0.453 dB at tt, slow_cold and fast_hot
against 0.5, with integrator 3's lead at 125 Ohm (Lead resistors above).

Test access
-----------

Each integrator output has an ``ola_tap``, which puts 5.33 kOhm of isolation a
side (three 16 kOhm res_high_po_1p41 units in parallel) on the integrator side
and then an lvt transmission gate onto the shared bus (``tp``, ``tn``). The
resistor keeps the tester's 10 pF from the op-amp, so the main output moves by
at most 0.040 dB with the bus on any node. A sixth tap sits on the filter input,
and one more cell with both ends at VCM, enabled by ``bus_off``, holds the bus
at VCM when no tap is on. The gates are lvt in both halves, because 1.8 V
devices have almost no overdrive at VCM at slow_cold. They stay under 500 Ohm
over VCM +/- 0.4 V (121.7, 423.4 and 59.23 Ohm at tt, slow_cold and fast_hot).

The isolation units are the wide 1p41 unit rather than the filter's 0p35. The
tester divides each node's reading by the input tap's, and near the band edge
that ratio goes as the ratio of two taps' isolation resistors, so their mismatch
shows directly. The wide body, 18 times the area, brought the worst band-edge
ratio of 8 mismatch samples from 0.223 to 0.120 dB (design notes, band-edge
reading of the input tap, extracted op-amp).

The register (``rtl/ola_testreg.sv``, gate level in sky130_fd_sc_hd cells in the
benches) has fifteen bits. They shift in LSB first on the rising edge of ``tck``
while ``tld`` is low, and a rising edge with ``tld`` high copies them into the
update register, which alone drives the decode. No analog switch moves while
bits shift. The same edge loads the tuner's code into bits 13:8 of the shift
register, so the tester can shift it out on ``tdo``. ``trst_n`` clears both
registers, and a weak pull-down on each tester pin keeps the register cleared
when no tester is there, so the bus is off and ``bw_sel``, the gain pins and the
tuner are in control.

===== ========== ====================================================
Bit   Name       Meaning
===== ========== ====================================================
2:0   node       1 to 5 select that integrator, 6 the input, 0 and 7 none
3     bus_en     Enables the selected tap
5:4   gain_ovr   Gain code used when ovr is set
6     bw_ovr     Bandwidth code used when ovr is set
7     ovr        Override bw_sel and the gain pins
13:8  trim_ovr   Trim code used when trim_sel is set
14    trim_sel   Override the tuned code
===== ========== ====================================================

For example, to watch integrator 3 with the gain forced to 6 dB on the tuned
code, the tester shifts 0x009B (1, 1, 0, 1, 1, 0, 0, 1 and seven zeros) and
gives one ``tck`` edge with ``tld`` high. The main output steps by 5.95, 5.88
and 5.97 dB at tt, slow_cold and fast_hot in the ``testmode`` bench, which
shifts that word at 20 MHz through the gate-level register (``signoff sim`` at
commit 3b49a1e, extracted op-amp, register on the kit's cell netlists). What the tester reads on ``tp - tn`` is the node's transfer
times a pole of the isolation and gate into the 10 pF pin, near 3 MHz (the
datasheet gives it at each corner). The datasheet gives each node's transfer at the tester's frequencies, and every node
is within 0.5 dB of it at 100 kHz and 1 MHz at every corner. For a ripple check
on a die the tester divides by the input tap's reading at the same frequency,
which cancels the pole and its spread over process.

Replica and comparator
----------------------

The corner is set by the filter's R C products, and the tuning loop measures one
of them on a copy. ``ola_replica`` charges a copy of integrator 1's capacitor
(0.675 C_k fixed plus six binary branches of 0.0125 C_k, the same shares as the
trim array) from the supply through a string of 12 of the filter's own 16 kOhm
units, so the replica's R and C spread with the filter's over process and
temperature. Each branch is switched at its bottom plate to vss by an NMOS, so
the switch keeps its whole gate drive when the node nears the threshold. A reset
switch holds the node at vss while ``rst`` is high, and a PMOS of about 200 Ohm
(0.1% of the string) starts the charge when ``charge`` rises.

The threshold is a tap on a divider of 77 of the same units from vdd, 48 below
the tap, which the foot switch connects only while ``charge`` is high. A ratio of
units does not move with process, and 77 units hold the ratio to 0.15% one sigma.
The tap carries capacitors in the divider's inverse ratio, to vdd above and to
the switched foot below, so it settles to the threshold with the foot and is as
stiff as the node when the comparator's input pair kicks both. The string and
divider draw 1.46 uA at tt while a trial charges, and the idle replica 1.6 nA.

``ola_comparator`` is a StrongARM latch clocked by ``fref``: an NMOS input pair of
16/2 um for about 0.7 mV of its own offset, a cross-coupled latch of 8/0.5 um
devices, and a NOR set-reset latch behind two inverters that holds the decision
through the low half of the clock, when the StrongARM precharges. Over eight
mismatch samples at tt its offset is 0.06 to 3.44 mV (1.65 mV rms), and it
decides in 1.60 ns with 1 mV of overdrive (2.85 ns at slow_cold; comparator
bench of the clean-clone CI run at commit 8312413, schematic). It draws no
current between clock edges beyond leakage. Two of the kit's smallest MIM
capacitors, heldb to vdd and held to vss, make the symmetric NOR latch power
up with above low rather than at its balance point (row powerup_above).

With N = 16 periods of 32 MHz (500 ns) of charge, the node crosses the threshold
at the end of the charge when the replica's time constant is 500 ns / ln(1 /
(1 - 48/77)), and that sets the crossing code, the capacitor factor at which
both meet. The replica bench puts it at code 25.13 at tt (schematic), where the
filter's corner at code 25 is 9.97 MHz. A successive approximation ends on the
largest code below the crossing, so an error of up to one LSB falls one way
only. Placing the crossing about half an LSB above the code that gives 10.0 MHz
centres that error. Near the decision the node moves about 8.5 mV per LSB, so
the comparator's 1.65 mV rms is 0.19 LSB.

Tuner
-----

The tuner (``rtl/ola_tune.sv``, gate level in sky130_fd_sc_hd cells) runs the
replica's successive approximation on ``fref``. A rising edge of ``tune`` passes
two synchronising flops, and the run starts on the third ``fref`` edge after it.
Each of the six trials, MSB first, raises its bit on the trial bus, which only
the replica sees, and keeps it when the replica is still above its threshold
after the charge, because the time constant is then still short. A trial is 21
periods of ``fref``:

====================== =========================================================
Periods of the trial   What happens
====================== =========================================================
0 to 4                 ``rst`` high, the replica capacitor held discharged. The
                       trial bus moves one period in, so it never moves while
                       ``rst`` is low
4 to 20                ``charge`` high for exactly 16 periods
20                     The comparator decides on the rising edge at which
                       ``charge`` falls, and the tuner takes ``above`` on the
                       falling edge half a period later, in the middle of the
                       latch's hold
20 to 21               The decision is settled, and the next trial begins
====================== =========================================================

The six trials take 126 periods, so ``tune_done`` rises on the 129th ``fref``
edge after ``tune`` rises (4.0 us at 32 MHz). The code steps once, on that
edge, from the last good code to the new one. A tune edge during a run is
ignored. If ``fref`` stops mid-run the tuner simply waits, with the last good
code in place and ``tune_done`` low, and it carries on when ``fref`` returns. The
trial that was charging then reads a longer charge, so the datasheet asks for
``fref`` until ``tune_done`` rises, and a fresh run gives a good code. ``rst_n``
low holds the tuner idle at code 26 with ``rst``, ``charge`` and ``tune_done``
low. It asserts at once and is released through two flops on ``fref``, and a
``tune`` held high across the release starts a run. For example, with the
replica's RC at 0.9 of nominal, a trial reads above while 0.9 (0.675 + 0.0125
code) is below one. The run keeps 32, drops 48, 40 and 36, keeps 34, drops 35
and ends on code 34, at 0.990 of the target time constant.

The tuner's bench (``tb/ola_tune_tb.sv``) runs it against a replica model that
charges with the trial code's time constant and a comparator that shows an
unknown value for 10 ns after each rising edge. A reference model of the
sequence is compared with every output on every ``fref`` edge, over runs that
end on each of the 64 codes and at both saturated ends, tune edges inside a
run, ``rst_n`` during a charge and during a reset, and ``fref`` stopped with the
clock high and low.

The loop on transistors
-----------------------

The ``tune`` bench runs the replica and the comparator on transistors with the
gate-level tuner from a tune edge, with fref at 32 MHz through a 50 Ohm driver,
then runs the filter's AC in both settings at the code the run left. At tt the
run finds code 25 and the corner is 9.951 MHz (5.047 MHz in the 5 MHz setting).
At slow_cold, where R and C are high and the untrimmed corner is 8.1 MHz, it
finds code 11 and 9.961 MHz; at fast_hot, 12.3 MHz untrimmed, code 45 and
9.947 MHz. Four mismatch samples at tt find codes 24 and 25 and 9.943 to
10.09 MHz. Every run takes 128.8 periods of fref, 4.025 us, from the tune edge
to tune_done (clean-clone CI run at commit 9a5a1be, extracted op-amp, other
blocks on their schematics; design notes, Tuning loop on transistors and
Sign-off time with the loop).

What the loop corrects is the product of the unit resistor and the MIM
capacitance, which moves the filter and the replica alike. What it leaves is
what the replica does not share with the filter: the string's 12 units and
the replica capacitor's own mismatch, the divider's ratio, the comparator's
offset, the half-LSB truncation of the search, and the op-amps' finite
bandwidth, which the replica has no op-amp to copy. The model records give the
tuned corner's spread over 1000 dies from these terms.

Drawn op-amp
------------

The op-amp with its CMFB is drawn by ``layout/ola_opamp.tcl``, a Magic script
that places the kit's device generators from a device table equal to the
schematic and a row table, and wires them with explicit paint. The block is 209
by 282 um. Large devices are split into several generator instances, which LVS
merges again, and each row's n-well net is an entry of the row table.

The fold nodes carry what the schematic assumes. The input pair, the folding
sinks, the cascodes and the output devices have their sources on the outer
columns of each instance, so fp and fn take inner drain columns only, and the
sinks and NMOS cascodes sit directly under the pair. A split pair is drawn so
that both halves share one centroid and every n-side instance mirrors a p-side
one: the input pair as D N P P N P N N P D in one row (D a dummy on ``tail``),
and the sinks, NMOS cascodes, output devices, fold loads and the CMFB pair as a
p-n row over an n-p row. The output PMOS loads, the PMOS cascodes, the nulling
devices and their bias copies, and the matched resistors and capacitors are
mirrored about the centre line. Each row's metal2 tracks read the same
backwards with p and n exchanged, so each net of a pair has the mirror image of
its twin's neighbours. ``scripts/placement_check.py`` reads the script's tables
and checks equal centroids, dummies at both ends and mirrored twins, which LVS
cannot see, and a planted swap of two pair instances
(``tests/faults/layout_pair_swap.patch``) must fail it.

The redraw took the merged input pair's drain junction from 34.8 to the
schematic's 23.2 um2 and the inn to fp coupling from 3.05 to 0.29 fF, but gave
back only about one degree of loop margin at tt, because most of what is left
on fp couples to the other terminals of its own devices (design notes, Op-amp
layout on the fold nodes).

Magic extracts the op-amp finger by finger, 422 MOS in all with the dummies,
against 36 MOS in the schematic. We cannot merge the fingers with ngspice's m,
because the kit's mismatch term scales with one instance's area and m would
give sixteen fingers the spread of one. ``make extract`` instead merges each
device's parallel fingers into one instance in the schematic's form (w the
total, nf the count, junction areas and perimeters summed) and keeps all
extracted capacitors. signoff matches that netlist against the schematic before
the filter's benches use it. The op-amp's own configuration
(``signoff/ola_opamp.toml``) signs the block off with DRC, LVS and one row: the
drawn op-amp, finger by finger, as op-amp 5 sits in the filter in the 5 MHz
setting with the tap on and biased from ``ola_bias``, which agrees with the
stability bench's figure for that op-amp (verification page).

Known limits
------------

At the nominal code 26 the corner follows one filter unit's RC product to
within 0.3%, so at the crossings that CI does not run it leaves the window,
from 7.20 MHz (ff devices, R and C high, 85 C) to 13.85 MHz (ss devices, R and
C low, -40 C), in the corner crossings record. No sizing holds 8.0 to 12.5 MHz
over that spread, and the tuning loop is what holds it: a tuning run on
transistors finds codes 11, 25 and 45 at slow_cold, tt and fast_hot and a corner
of 9.947 to 9.961 MHz at all three (clean-clone CI run at commit 8312413). At
the thirteen crossings the same run finds codes 3 (ff devices, R and C high,
85 C, 1.62 V) to 59 (ss devices, R and C low, -40 C) and a corner of 9.828 to
10.010 MHz, and 4.986 to 5.096 MHz in the 5 MHz setting (corner crossings
record, commit 5489db5), all within the tune rows. The whole-circuit function
bench is not run at the crossings. Every loop, headroom and switch figure holds
at the crossings, also with the integrating capacitors at code 63, but the
thinnest margins sit there: op-amp 5's differential margin in the 5 MHz
setting at ss with R and C low (45.6 degrees), the crossover shift with R and
C high at 85 C and 1.98 V (14.1% against 15%), and the headroom at ff with R
and C high and -40 C (54 mV against 50 mV).

The tuned corner is only as good as the replica's match to integrator 1 and
the op-amps' bandwidth, which the replica does not copy. Both are in the
model's tuned yield (model records, Tuned corner), from block figures measured
on the schematic of the replica and comparator. Neither block is drawn yet,
so the wiring of the replica's string and capacitor, which the corner depends
on directly, is an estimate.

The register and the tuner in kit cells make the whole-circuit benches slow:
the function bench, with its tuning run, took 29 to 33 minutes a corner in the
clean-clone CI run at commit 8312413, and that run took 3824 s in all, within
the project's CI limit of 7200 s but over its 30-minute aim (design
notes, Sign-off time with the loop).

The tester's localisation uses a 5% tolerance, which a mismatch run of healthy
dies at slow_cold sets, and at that tolerance two of the five planted slips
(in integrators 3 and 4) pass (fault localisation record).

The register's kit cells are simulated from the kit's netlists, without
junction areas or wiring, and ``make register-cells`` stands in. This and the
crossings stand in ``signoff/pending`` with their reasons.
