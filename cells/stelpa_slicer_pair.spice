* ============================================================================
* stelpa_slicer_pair.spice  Half-rate StrongARM pair with one-tap DFE
* ============================================================================

.subckt stelpa_slicer_pair din vref cke cko taph tapl de do vdd vddq vss

* ----------------------------------------------------------------------------
* Reference decoupling
* ----------------------------------------------------------------------------

* The two plates split the kick between vddq and vss in about the ladder's
* ratio, so a supply step moves vref the way the ladder does.
xcrefq vref vddq sky130_fd_pr__cap_mim_m3_1 w=21 l=21 $ 0.9 pF, top plate on vref
xcrefs vref vss  sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF, top plate on vref

* ----------------------------------------------------------------------------
* Even StrongARM
* ----------------------------------------------------------------------------

xme_tail  e_tail cke    vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.96 as=1.96 pd=8.98 ps=8.98 $ triode switch for a fast tail turn-on
xme_in    e_xm   din    e_tail vss  sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=3.32 as=3.32 pd=19.32 ps=19.32 $ a Vt spread 1.6 times smaller than at W 6 L 0.15
xme_ref   e_xp   vref   e_tail vss  sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=3.32 as=3.32 pd=19.32 ps=19.32 $ matched to xme_in
xme_tapm  e_xm   e_gm   e_tail vss  sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.66 as=1.66 pd=9.66 ps=9.66 $ half the input pair, so the tap stays within its range
xme_tapp  e_xp   e_gp   e_tail vss  sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.66 as=1.66 pd=9.66 ps=9.66 $ matched to xme_tapm
xme_nm    e_outm e_outp e_xm   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.98 as=0.98 pd=4.98 ps=4.98 $ regeneration, a quarter of the input width
xme_np    e_outp e_outm e_xp   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.98 as=0.98 pd=4.98 ps=4.98 $ matched to xme_nm
xme_pm    e_outm e_outp vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.49 as=0.49 pd=2.98 ps=2.98 $ restores the losing output, small load
xme_pp    e_outp e_outm vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.49 as=0.49 pd=2.98 ps=2.98 $ matched to xme_pm
xme_rom   e_outm cke    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.4116 as=0.4116 pd=2.66 ps=2.66 $ outputs back to vdd well inside the reset phase
xme_rop   e_outp cke    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.4116 as=0.4116 pd=2.66 ps=2.66 $ outputs back to vdd well inside the reset phase
xme_rxm   e_xm   cke    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.4116 as=0.4116 pd=2.66 ps=2.66 $ integration nodes back to vdd
xme_rxp   e_xp   cke    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.4116 as=0.4116 pd=2.66 ps=2.66 $ integration nodes back to vdd

* Even tap gates, steered by the odd latch
* Each tap gate sits at one of two tap levels, so the pair's tap is the
* difference taph - tapl with the sign of the previous decision.
xme_gph   e_gp   o_qb   taph   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.49 as=0.49 pd=2.98 ps=2.98 $ drives a gate only, so the smallest fast switch
xme_gpl   e_gp   o_q    tapl   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.49 as=0.49 pd=2.98 ps=2.98 $ matched to xme_gph
xme_gml   e_gm   o_qb   tapl   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.49 as=0.49 pd=2.98 ps=2.98 $ matched to xme_gph
xme_gmh   e_gm   o_q    taph   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.49 as=0.49 pd=2.98 ps=2.98 $ matched to xme_gph

* Even output inverters
* The latch hangs off inverters because a latch gate loads a StrongARM
* output by a different charge in each stored state, which gave 10 to
* 20 mV of hysteresis.
xme_ism   e_set  e_outm vss    vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.3185 as=0.3185 pd=2.28 ps=2.28 $ same light load in every state
xme_isp   e_set  e_outm vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.49 as=0.49 pd=2.98 ps=2.98 $ rises fast into the NOR input
xme_irm   e_rst  e_outp vss    vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.3185 as=0.3185 pd=2.28 ps=2.28 $ same light load in every state
xme_irp   e_rst  e_outp vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.49 as=0.49 pd=2.98 ps=2.98 $ rises fast into the NOR input

* Even SR latch
xme_s1    e_qb   e_set  vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.49 as=0.49 pd=2.98 ps=2.98 $ clears qb in one stage
xme_s2    e_qb   e_q    vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.49 as=0.49 pd=2.98 ps=2.98 $ hold pull-down
xme_s3    e_s4   e_q    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.98 as=0.98 pd=4.98 ps=4.98 $ series pull-up, twice the NMOS
xme_s4    e_qb   e_set  e_s4   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.98 as=0.98 pd=4.98 ps=4.98 $ series pull-up, twice the NMOS
xme_r1    e_q    e_rst  vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.49 as=0.49 pd=2.98 ps=2.98 $ clears q in one stage
xme_r2    e_q    e_qb   vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.49 as=0.49 pd=2.98 ps=2.98 $ hold pull-down
xme_r3    e_r4   e_qb   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.98 as=0.98 pd=4.98 ps=4.98 $ series pull-up, twice the NMOS
xme_r4    e_q    e_rst  e_r4   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.98 as=0.98 pd=4.98 ps=4.98 $ series pull-up, twice the NMOS

* Even output buffer and balancing load
xme_bn    de     e_qb   vss    vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.3185 as=0.3185 pd=2.28 ps=2.28 $ drives a deserializer input and wire
xme_bp    de     e_qb   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.49 as=0.49 pd=2.98 ps=2.98 $ drives a deserializer input and wire
xme_dn    e_dum  e_q    vss    vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.3185 as=0.3185 pd=2.28 ps=2.28 $ same load on q as on qb
xme_dp    e_dum  e_q    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.49 as=0.49 pd=2.98 ps=2.98 $ same load on q as on qb

* ----------------------------------------------------------------------------
* Odd StrongARM
* ----------------------------------------------------------------------------

xmo_tail  o_tail cko    vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.96 as=1.96 pd=8.98 ps=8.98 $ as xme_tail
xmo_in    o_xm   din    o_tail vss  sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=3.32 as=3.32 pd=19.32 ps=19.32 $ as xme_in
xmo_ref   o_xp   vref   o_tail vss  sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=3.32 as=3.32 pd=19.32 ps=19.32 $ matched to xmo_in
xmo_tapm  o_xm   o_gm   o_tail vss  sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.66 as=1.66 pd=9.66 ps=9.66 $ as xme_tapm
xmo_tapp  o_xp   o_gp   o_tail vss  sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.66 as=1.66 pd=9.66 ps=9.66 $ matched to xmo_tapm
xmo_nm    o_outm o_outp o_xm   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.98 as=0.98 pd=4.98 ps=4.98 $ as xme_nm
xmo_np    o_outp o_outm o_xp   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.98 as=0.98 pd=4.98 ps=4.98 $ matched to xmo_nm
xmo_pm    o_outm o_outp vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.49 as=0.49 pd=2.98 ps=2.98 $ as xme_pm
xmo_pp    o_outp o_outm vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.49 as=0.49 pd=2.98 ps=2.98 $ matched to xmo_pm
xmo_rom   o_outm cko    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.4116 as=0.4116 pd=2.66 ps=2.66 $ outputs back to vdd well inside the reset phase
xmo_rop   o_outp cko    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.4116 as=0.4116 pd=2.66 ps=2.66 $ outputs back to vdd well inside the reset phase
xmo_rxm   o_xm   cko    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.4116 as=0.4116 pd=2.66 ps=2.66 $ integration nodes back to vdd
xmo_rxp   o_xp   cko    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.4116 as=0.4116 pd=2.66 ps=2.66 $ integration nodes back to vdd

* Odd tap gates, steered by the even latch
xmo_gph   o_gp   e_qb   taph   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.49 as=0.49 pd=2.98 ps=2.98 $ as xme_gph
xmo_gpl   o_gp   e_q    tapl   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.49 as=0.49 pd=2.98 ps=2.98 $ matched to xmo_gph
xmo_gml   o_gm   e_qb   tapl   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.49 as=0.49 pd=2.98 ps=2.98 $ matched to xmo_gph
xmo_gmh   o_gm   e_q    taph   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.49 as=0.49 pd=2.98 ps=2.98 $ matched to xmo_gph

* Odd output inverters
xmo_ism   o_set  o_outm vss    vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.3185 as=0.3185 pd=2.28 ps=2.28 $ same light load in every state
xmo_isp   o_set  o_outm vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.49 as=0.49 pd=2.98 ps=2.98 $ rises fast into the NOR input
xmo_irm   o_rst  o_outp vss    vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.3185 as=0.3185 pd=2.28 ps=2.28 $ same light load in every state
xmo_irp   o_rst  o_outp vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.49 as=0.49 pd=2.98 ps=2.98 $ rises fast into the NOR input

* Odd SR latch
xmo_s1    o_qb   o_set  vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.49 as=0.49 pd=2.98 ps=2.98 $ clears qb in one stage
xmo_s2    o_qb   o_q    vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.49 as=0.49 pd=2.98 ps=2.98 $ hold pull-down
xmo_s3    o_s4   o_q    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.98 as=0.98 pd=4.98 ps=4.98 $ series pull-up, twice the NMOS
xmo_s4    o_qb   o_set  o_s4   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.98 as=0.98 pd=4.98 ps=4.98 $ series pull-up, twice the NMOS
xmo_r1    o_q    o_rst  vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.49 as=0.49 pd=2.98 ps=2.98 $ clears q in one stage
xmo_r2    o_q    o_qb   vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.49 as=0.49 pd=2.98 ps=2.98 $ hold pull-down
xmo_r3    o_r4   o_qb   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.98 as=0.98 pd=4.98 ps=4.98 $ series pull-up, twice the NMOS
xmo_r4    o_q    o_rst  o_r4   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.98 as=0.98 pd=4.98 ps=4.98 $ series pull-up, twice the NMOS

* Odd output buffer and balancing load
xmo_bn    do     o_qb   vss    vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.3185 as=0.3185 pd=2.28 ps=2.28 $ drives a deserializer input and wire
xmo_bp    do     o_qb   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.49 as=0.49 pd=2.98 ps=2.98 $ drives a deserializer input and wire
xmo_dn    o_dum  o_q    vss    vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.3185 as=0.3185 pd=2.28 ps=2.28 $ same load on q as on qb
xmo_dp    o_dum  o_q    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.49 as=0.49 pd=2.98 ps=2.98 $ same load on q as on qb

.ends stelpa_slicer_pair
