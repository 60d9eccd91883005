* ola_integrator: one leapfrog integrator, its op-amp, integrating capacitors, phase-lead resistors and 5 MHz bank
.subckt ola_integrator sump sumn outp outn vcm ibias bw5 vdd vss side=20.47 lead=189

* side is the MIM unit side in um (three units per side) and lead the phase-lead
* resistor in Ohm, 1 / (2 pi 330 MHz C) from the op-amp's in-place crossover.
* The defaults are integrator 1's.

* The bench parameter cscale multiplies every integrating capacitor and divides
* its lead by the same factor, as the tuning codes will. It is 1 in the fixtures.
* The side is scaled with the kit's MIM edge bias (sw_cap_mim_dw) so that the
* capacitance, not the drawn area, goes up by cscale.
.param tuned_side={sqrt(cscale)*(side+1e6*sw_cap_mim_dw)-1e6*sw_cap_mim_dw} tuned_lead={lead/cscale}

* Two res_high_po_5p73 units in parallel, because the narrow unit cannot be made
* as low as the 109 to 189 Ohm that the five integrators need.
.param lead_length={(2*tuned_lead-72.76)/56.64}

xamp sump sumn outp outn vcm ibias vdd vss ola_opamp

* p side, capacitor to the opposite output
xrzpa sump capp vss sky130_fd_pr__res_high_po_5p73 l={lead_length}
xrzpb sump capp vss sky130_fd_pr__res_high_po_5p73 l={lead_length}
xcp1 capp outn sky130_fd_pr__cap_mim_m3_1 w={tuned_side} l={tuned_side}
xcp2 capp outn sky130_fd_pr__cap_mim_m3_1 w={tuned_side} l={tuned_side}
xcp3 capp outn sky130_fd_pr__cap_mim_m3_1 w={tuned_side} l={tuned_side}

* n side
xrzna sumn capn vss sky130_fd_pr__res_high_po_5p73 l={lead_length}
xrznb sumn capn vss sky130_fd_pr__res_high_po_5p73 l={lead_length}
xcn1 capn outp sky130_fd_pr__cap_mim_m3_1 w={tuned_side} l={tuned_side}
xcn2 capn outp sky130_fd_pr__cap_mim_m3_1 w={tuned_side} l={tuned_side}
xcn3 capn outp sky130_fd_pr__cap_mim_m3_1 w={tuned_side} l={tuned_side}

* 5 MHz copy
xbank outn outp sump sumn bw5 vdd vss ola_capbank side={tuned_side} lead={tuned_lead}

* lead-resistor to capacitor joints, about 30 um
cw_capp capp vss 3f
cw_capn capn vss 3f
.ends ola_integrator
