* invref_ota: two-stage Miller OTA, the drawn core of the buffer

.subckt invref_ota inp inn out vdd vdd1 vss ibias vcn pd_b

* input pair
* Short L keeps Cgs small against the 5 kOhm source of VIN. The bias reference
* runs at this density and length, so gm1 follows 1/RB.
xm1 d3 inn tail vss sg13_lv_nmos w=12u l=1u ng=4 ; 30 uA, gm/ID 13.2, gm1 400 uS
xm2 x1 inp tail vss sg13_lv_nmos w=12u l=1u ng=4

* mirror load in its own n-well on vdd1
xm3 d3 d3 vdd1 vdd1 sg13_lv_pmos w=54u l=0.5u ng=6 ; finger width of M6, L 0.5 for gain
xm4 x1 d3 vdd1 vdd1 sg13_lv_pmos w=54u l=0.5u ng=6

* current sources, 2 uA unit w=2u l=5u
xm8 ibias ibias vss vss sg13_lv_nmos w=10u l=5u ng=5 ; 5 units take the 10 uA bias
xm5 tail ibias vss vss sg13_lv_nmos w=60u l=5u ng=30 ; 30 units, 60 uA tail
xm7 sink ibias vss vss sg13_lv_nmos w=200u l=5u ng=100 ; 100 units, 200 uA second stage

* output cascode
* Even at L = 5 um the kit's NMOS keeps a gds/ID near 0.12 /V when hot, so
* M7 alone took a quarter of the output conductance. The bias holds sink near
* vbn, about 90 mV above M7's saturation voltage at slow_hot, and leaves the
* cascode 130 mV with the output at 0.65 V.
xm7c out vcn sink vss sg13_lv_nmos w=60u l=0.5u ng=10 ; gm/ID 11 to 20, near weak inversion

* second stage
* M6 is wider than gm/ID 15 needs. Its lower VSG lifts x1, which gives M2 the
* VDS that the DC gain at 1.08 V and 105 C depends on. L = 0.3 um keeps its
* gate, most of C1, small for the phase margin at fast_cold.
xm6 out x1 vdd vdd sg13_lv_pmos w=576u l=0.3u ng=64 ; gm/ID 22.5, gm6 4.5 mS

* power-down
* With pd_b low this holds x1 at vdd, so M6 stays off while the bias is down.
* Minimum width at L = 0.5 um: it leaks under 1 nA off and adds about 1 fF to x1.
xm9 x1 pd_b vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1

* compensation, bottom plate (MINUS) of Cc on xz
xrz x1 xz vss rppd w=1u l=2.29u b=0 ; 662 ohm, Rz*gm6 at 0.97 of its window top at slow_hot, where it comes nearest
xcc out xz cap_cmim w=23.04u l=23.04u ; 0.80 pF, for the phase margin at fast_cold that the cascode took

.ends invref_ota
