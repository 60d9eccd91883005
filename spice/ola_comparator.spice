* ola_comparator: clocked StrongARM comparator with a NOR latch that holds its decision

.subckt ola_comparator clk inp inn above vdd vss

* tail and input pair
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16 ; twice the pair's finger width
xinp dinp inp tail vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74 ; 32 um2, about 0.7 mV one sigma of its own
xinn dinn inn tail vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74

* regenerative latch
* latp falls when inp is above inn, latn when it is below. A minimum-size latch
* (1/0.15) gave about 7 mV one sigma, most of it from its own thresholds.
xlnp latp latn dinp vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 4 um2, so the latch adds about 1 mV
xlnn latn latp dinn vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlpp latp latn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 4 um2, so the latch adds about 1 mV
xlpn latn latp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* precharge while clk is low
xprlp latp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; resets the outputs within the low half
xprln latn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xprdp dinp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; clears the pair's drains, so no decision is remembered
xprdn dinn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* latch output inverters
* The set-reset latch loads latp and latn differently in its two states, which
* gave 12 mV of hysteresis when it hung on them directly. The inverters give
* both sides one load whatever was decided, and their low trip point keeps the
* common dip before regeneration from reaching the latch.
xsetn setp latp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; trips near 0.4 VDD
xsetp setp latp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstn setn latn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstp setn latn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* set-reset latch of two NOR gates
* Both inverter outputs are low during precharge, so the gates hold the last decision.
xnap1 midp held vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=4.02 ps=4.02 ; series pair, twice the inverter's p
xnap2 heldb setp midp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=4.02 ps=4.02
xnan1 heldb setp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnan2 heldb held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbp1 midn heldb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=4.02 ps=4.02
xnbp2 held setn midn vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=4.02 ps=4.02
xnbn1 held setn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbn2 held heldb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-up state
* The latch is symmetric, so a supply ramp can leave it at its balance point
* with both gates conducting. These two equal MIM capacitors pull heldb up and
* held down with the ramp, so it powers up with above low. Each is the kit's
* smallest capm square (1 um, rule capm.1), 2.76 fF at tt, with its top plate
* on the latch and its bottom plate on the rail, so the bottom plate's
* capacitance to the substrate, which the kit's model leaves to extraction,
* sits on vdd or vss and not on the latch.
xcpu_heldb heldb vdd sky130_fd_pr__cap_mim_m3_1 w=1 l=1 ; the kit's smallest capm, 2.76 fF at tt
xcpu_held held vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* output buffers
* held is high when inp was above inn. Each side drives one inverter, the
* second without a load, so the latch stays symmetric.
xbufn above heldb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; drives one flip-flop input
xbufp above heldb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; twice n for a centred trip point
xdumn below held vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; balances heldb's load
xdump below held vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18

* estimated wire loads
cw_dinp dinp vss 1f
cw_dinn dinn vss 1f
cw_latp latp vss 1f
cw_latn latn vss 1f
cw_setp setp vss 1f
cw_setn setn vss 1f
cw_above above vss 2f

.ends ola_comparator
