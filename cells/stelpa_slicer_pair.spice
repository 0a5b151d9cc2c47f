* ============================================================================
* stelpa_slicer_pair.spice  Half-rate StrongARM pair with one-tap DFE
* ============================================================================

.subckt stelpa_slicer_pair din vref cke cko itap de do vdd vss

* ----------------------------------------------------------------------------
* Reference decoupling
* ----------------------------------------------------------------------------

* Each evaluation kicks vref by about 80 mV through a kilohm source, so the
* cap sits here at the gates and not only at the DAC output.
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF holds the kick near 4 mV

* ----------------------------------------------------------------------------
* Tap current mirror
* ----------------------------------------------------------------------------

xmtapd    itap itap vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ L 0.5 for matching, 0.87 V at 62 uA

* ----------------------------------------------------------------------------
* Even StrongARM
* ----------------------------------------------------------------------------

xme_tail  e_tail cke vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ triode switch for a fast tail turn-on
xme_in    e_xm din e_tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ NMOS pair for 0.94 to 1.62 V common mode, Vt sigma 3.5 mV
xme_ref   e_xp vref e_tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to xme_in
xme_nm    e_outm e_outp e_xm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration, a third of the input width
xme_np    e_outp e_outm e_xp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xme_nm
xme_pm    e_outm e_outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the losing output, small load
xme_pp    e_outp e_outm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xme_pm
xme_rom   e_outm cke vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ outputs back to vdd well inside the reset phase
xme_rop   e_outp cke vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ outputs back to vdd well inside the reset phase
xme_rxm   e_xm cke vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 0.3 V drop at full tap current adds to the tap
xme_rxp   e_xp cke vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 0.3 V drop at full tap current adds to the tap

* Even tap pair, steered by the odd latch
* The tap current also flows while in reset, so the reset devices leave the
* two integration nodes up to 0.3 V apart. That adds to the injected charge
* and makes the tap stronger at ss than at ff.
xme_tapm  e_xm o_qb e_tsrc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full-swing switch, light drain load
xme_tapp  e_xp o_q e_tsrc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full-swing switch, light drain load
xme_tsrc  e_tsrc itap vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 copy of xmtapd

* Even output inverters
* The latch hangs off inverters because a latch gate loads a StrongARM
* output by a different charge in each stored state, which gave 10 to
* 20 mV of hysteresis.
xme_ism   e_set e_outm vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ same light load in every state
xme_isp   e_set e_outm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rises fast into the NOR input
xme_irm   e_rst e_outp vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ same light load in every state
xme_irp   e_rst e_outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rises fast into the NOR input

* Even SR latch
xme_s1    e_qb e_set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears qb in one stage
xme_s2    e_qb e_q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hold pull-down
xme_s3    e_s4 e_q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up, twice the NMOS
xme_s4    e_qb e_set e_s4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up, twice the NMOS
xme_r1    e_q e_rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears q in one stage
xme_r2    e_q e_qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hold pull-down
xme_r3    e_r4 e_qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up, twice the NMOS
xme_r4    e_q e_rst e_r4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up, twice the NMOS

* Even output buffer and balancing load
xme_bn    de e_qb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ drives a deserializer input and wire
xme_bp    de e_qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a deserializer input and wire
xme_dn    e_dum e_q vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ same load on q as on qb
xme_dp    e_dum e_q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same load on q as on qb

* ----------------------------------------------------------------------------
* Odd StrongARM
* ----------------------------------------------------------------------------

xmo_tail  o_tail cko vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ triode switch for a fast tail turn-on
xmo_in    o_xm din o_tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ NMOS pair for 0.94 to 1.62 V common mode, Vt sigma 3.5 mV
xmo_ref   o_xp vref o_tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to xmo_in
xmo_nm    o_outm o_outp o_xm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration, a third of the input width
xmo_np    o_outp o_outm o_xp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xmo_nm
xmo_pm    o_outm o_outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the losing output, small load
xmo_pp    o_outp o_outm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xmo_pm
xmo_rom   o_outm cko vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ outputs back to vdd well inside the reset phase
xmo_rop   o_outp cko vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ outputs back to vdd well inside the reset phase
xmo_rxm   o_xm cko vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 0.3 V drop at full tap current adds to the tap
xmo_rxp   o_xp cko vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 0.3 V drop at full tap current adds to the tap

* Odd tap pair, steered by the even latch
xmo_tapm  o_xm e_qb o_tsrc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full-swing switch, light drain load
xmo_tapp  o_xp e_q o_tsrc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full-swing switch, light drain load
xmo_tsrc  o_tsrc itap vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 copy of xmtapd

* Odd output inverters
xmo_ism   o_set o_outm vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ same light load in every state
xmo_isp   o_set o_outm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rises fast into the NOR input
xmo_irm   o_rst o_outp vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ same light load in every state
xmo_irp   o_rst o_outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rises fast into the NOR input

* Odd SR latch
xmo_s1    o_qb o_set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears qb in one stage
xmo_s2    o_qb o_q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hold pull-down
xmo_s3    o_s4 o_q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up, twice the NMOS
xmo_s4    o_qb o_set o_s4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up, twice the NMOS
xmo_r1    o_q o_rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears q in one stage
xmo_r2    o_q o_qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hold pull-down
xmo_r3    o_r4 o_qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up, twice the NMOS
xmo_r4    o_q o_rst o_r4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up, twice the NMOS

* Odd output buffer and balancing load
xmo_bn    do o_qb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ drives a deserializer input and wire
xmo_bp    do o_qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a deserializer input and wire
xmo_dn    o_dum o_q vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ same load on q as on qb
xmo_dp    o_dum o_q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same load on q as on qb

* ----------------------------------------------------------------------------
* Estimated wire loads, 0.1 fF/um
* ----------------------------------------------------------------------------

cw_e_outm  e_outm  vss 0.5f
cw_e_outp  e_outp  vss 0.5f
cw_o_outm  o_outm  vss 0.5f
cw_o_outp  o_outp  vss 0.5f
cw_e_q     e_q     vss 2f
cw_e_qb    e_qb    vss 2f
cw_o_q     o_q     vss 2f
cw_o_qb    o_qb    vss 2f
cw_din     din     vss 3f
cw_vref    vref    vss 3f
cw_cke     cke     vss 2f
cw_cko     cko     vss 2f
cw_itap    itap    vss 2f
cw_de      de      vss 1f
cw_do      do      vss 1f

.ends stelpa_slicer_pair
