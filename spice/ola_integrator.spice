* ola_integrator: one leapfrog integrator, its op-amp, integrating capacitors, phase-lead resistors and 5 MHz bank
.subckt ola_integrator sump sumn outp outn vcm ibias bw5 vdd vss side=20.47 lead=189

* side is the MIM unit side in um (three units per side) and lead the phase-lead
* resistor in Ohm, 1 / (2 pi 330 MHz C) from the op-amp's in-place crossover.
* The defaults are integrator 1's.

* Two res_high_po_5p73 units in parallel, because the narrow unit cannot be made
* as low as the 109 to 189 Ohm that the five integrators need.
.param lead_length={(2*lead-72.76)/56.64}

xamp sump sumn outp outn vcm ibias vdd vss ola_opamp

* p side, capacitor to the opposite output
xrzpa sump capp vss sky130_fd_pr__res_high_po_5p73 l={lead_length}
xrzpb sump capp vss sky130_fd_pr__res_high_po_5p73 l={lead_length}
xcp1 capp outn sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xcp2 capp outn sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xcp3 capp outn sky130_fd_pr__cap_mim_m3_1 w={side} l={side}

* n side
xrzna sumn capn vss sky130_fd_pr__res_high_po_5p73 l={lead_length}
xrznb sumn capn vss sky130_fd_pr__res_high_po_5p73 l={lead_length}
xcn1 capn outp sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xcn2 capn outp sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xcn3 capn outp sky130_fd_pr__cap_mim_m3_1 w={side} l={side}

* 5 MHz copy
xbank outn outp sump sumn bw5 vdd vss ola_capbank side={side} lead={lead}

* lead-resistor to capacitor joints, about 30 um
cw_capp capp vss 3f
cw_capn capn vss 3f
.ends ola_integrator
