* ola_integrator: one leapfrog integrator, its op-amp, integrating capacitors, phase-lead resistors, trim array and 5 MHz bank
.subckt ola_integrator sump sumn outp outn vcm ibias bw5 trim5 trim4 trim3 trim2 trim1 trim0 vdd vss side=20.47 lead=189

* side is the MIM unit side in um of C_k (three units per side) and lead is Rz_k in
* Ohm, 1 / (2 pi 330 MHz C_k) from the op-amp's in-place crossover. The defaults are
* integrator 1's.

* Each integrating capacitor is 0.675 C_k fixed plus the trim array's code times
* 0.0125 C_k, so code 26 gives C_k. The fixed units go through the kit's MIM edge
* bias (sw_cap_mim_dw) so the capacitance, not the area, is 0.675 times, and their
* lead is Rz_k / 0.675 so every branch keeps the time constant Rz_k C_k.
.param fixed_side={sqrt(0.675)*(side+1e6*sw_cap_mim_dw)-1e6*sw_cap_mim_dw} fixed_lead={lead/0.675}

* Two res_high_po_5p73 units in parallel, because the narrow unit cannot be made
* as low as the 185 to 280 Ohm that the five integrators need.
.param lead_length={(2*fixed_lead-72.76)/56.64}

xamp sump sumn outp outn vcm ibias vdd vss ola_opamp

* p side, capacitor to the opposite output
xrzpa sump capp vss sky130_fd_pr__res_high_po_5p73 l={lead_length} ; Rz_k / 0.675 with its pair
xrzpb sump capp vss sky130_fd_pr__res_high_po_5p73 l={lead_length} ; pair of xrzpa
xcp1 capp outn sky130_fd_pr__cap_mim_m3_1 w={fixed_side} l={fixed_side} ; a third of 0.675 C_k
xcp2 capp outn sky130_fd_pr__cap_mim_m3_1 w={fixed_side} l={fixed_side} ; a third of 0.675 C_k
xcp3 capp outn sky130_fd_pr__cap_mim_m3_1 w={fixed_side} l={fixed_side} ; a third of 0.675 C_k

* n side
xrzna sumn capn vss sky130_fd_pr__res_high_po_5p73 l={lead_length} ; as the p side
xrznb sumn capn vss sky130_fd_pr__res_high_po_5p73 l={lead_length} ; as the p side
xcn1 capn outp sky130_fd_pr__cap_mim_m3_1 w={fixed_side} l={fixed_side} ; a third of 0.675 C_k
xcn2 capn outp sky130_fd_pr__cap_mim_m3_1 w={fixed_side} l={fixed_side} ; a third of 0.675 C_k
xcn3 capn outp sky130_fd_pr__cap_mim_m3_1 w={fixed_side} l={fixed_side} ; a third of 0.675 C_k

* trim array
xtrim outn outp sump sumn trim5 trim4 trim3 trim2 trim1 trim0 vdd vss ola_trimbank side={side} lead={lead}

* 5 MHz copy
xbank outn outp sump sumn bw5 trim5 trim4 trim3 trim2 trim1 trim0 vdd vss ola_capbank side={side} lead={lead}

* lead-resistor to capacitor joints, about 30 um
cw_capp capp vss 3f
cw_capn capn vss 3f
.ends ola_integrator
