* ============================================================================
* stelpa_slicer_pair.spice  Half-rate StrongARM pair with one-tap DFE
* ============================================================================

.subckt stelpa_slicer_pair din vref cke cko taph tapl de do vdd vddq vss

* ----------------------------------------------------------------------------
* Reference decoupling
* ----------------------------------------------------------------------------

* Each evaluation kicks vref by about 80 mV through a kilohm source, so the
* capacitance sits here at the gates and not only at the DAC output. It is
* split in the ladder's ratio at the trained reference (0.7 VDDQ), because
* din is referred to VDDQ and vref must follow VDDQ above the ladder's corner.
xcrefq vref vddq sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 1.35 pF, 70% of the 1.93 pF that holds the kick of the W 8 L 0.3 pair under 4 mV
xcrefs vref vss  sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 0.58 pF, the other 30%

* ----------------------------------------------------------------------------
* Even StrongARM
* ----------------------------------------------------------------------------

xme_tail  e_tail cke vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ triode switch, W 16 against the drawn wire, 15 ps faster and 20 ps more loop slack at ss than W 12
xme_in    e_xm din e_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W 8 L 0.3 in two fingers, Vt sigma 2.2 mV a device
xme_ref   e_xp vref e_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xme_in
xme_nm    e_outm e_outp e_xm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ regeneration, W 3 against about 9 fF of drawn wire on each output
xme_np    e_outp e_outm e_xp vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to xme_nm
xme_pm    e_outm e_outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ restores the losing output, L 0.3 cut the split at code 0 from 3.5 to 2 mV at ss
xme_pp    e_outp e_outm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xme_pm
xme_rom   e_outm cke vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 244 uA at ss (kit table) restores output, x node and tail within the reset phase, 0.84 um did not
xme_rop   e_outp cke vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 244 uA at ss (kit table) restores output, x node and tail within the reset phase, 0.84 um did not
xme_rxm   e_xm cke vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries no tap current, only the precharge, as wide as the output reset
xme_rxp   e_xp cke vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries no tap current, only the precharge, as wide as the output reset

* Even tap pair, gates switched by the odd latch
* The tap pair shares the clocked tail with the input pair, so its current
* flows only while the slicer evaluates, and its gm follows the input pair's
* at every corner. The input-referred tap is taph - tapl times the width
* ratio. Each gate always sees taph or tapl through one on pass device, so
* both integration nodes carry the same tap device and the same load
* whatever the odd slicer decided, which is the balanced dummy, and at code 0
* (taph equal to tapl) no tap is left. The tail pulls both tap gates down by
* about 0.2 V through their gate-source capacitance while the slicer
* integrates, so the tap levels sit above the input common mode, between
* 0.67 and 0.83 VDDQ, and the pass devices are wide enough to pull the gates
* back within the integration.
xme_tapm  e_xm e_gm e_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the input width in one 4 um finger, L 0.25 for 82 mV at code 14 with the W 16 tail
xme_tapp  e_xp e_gp e_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xme_tapm
xme_gph   e_gp o_qb taph vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taph while o_q is 1, W 3 gave 12 mV more tap and 24 ps less loop slack at ss
xme_gpl   e_gp o_q  tapl vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tapl while o_q is 0
xme_gmh   e_gm o_q  taph vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taph while o_q is 0
xme_gml   e_gm o_qb tapl vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tapl while o_q is 1

* Even output inverters
* The latch hangs off inverters because a latch gate loads a StrongARM
* output by a different charge in each stored state, which gave 10 to
* 20 mV of hysteresis.
xme_ism   e_set e_outm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same light load in every state
xme_isp   e_set e_outm vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ W 6 raises the switching point, so set rises early in the output's fall, 12 ps more loop slack at ss than W 4.5
xme_irm   e_rst e_outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same light load in every state
xme_irp   e_rst e_outp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ W 6 raises the switching point, so rst rises early in the output's fall, 12 ps more loop slack at ss than W 4.5

* Even SR latch
xme_s1    e_qb e_set vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ clears qb in one stage against the drawn wire on qb
xme_s2    e_qb e_q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hold pull-down, W 1 loads the rising q and qb least, 4 ps more loop slack at ss than W 1.5
xme_s3    e_s4 e_q vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ series pull-up, W 14 for the 30 fF of q and qb that run to both mirrored halves, W 8 missed the loop slack at ss by 34 ps
xme_s4    e_qb e_set e_s4 vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ series pull-up, W 14 for the 30 fF of q and qb that run to both mirrored halves, W 8 missed the loop slack at ss by 34 ps
xme_r1    e_q e_rst vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ clears q in one stage against the drawn wire on q
xme_r2    e_q e_qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hold pull-down, W 1 loads the rising q and qb least, 4 ps more loop slack at ss than W 1.5
xme_r3    e_r4 e_qb vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ series pull-up, W 14 for the 30 fF of q and qb that run to both mirrored halves, W 8 missed the loop slack at ss by 34 ps
xme_r4    e_q e_rst e_r4 vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ series pull-up, W 14 for the 30 fF of q and qb that run to both mirrored halves, W 8 missed the loop slack at ss by 34 ps

* Even output buffer and balancing load
xme_bn    de e_qb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ drives a deserializer input and wire
xme_bp    de e_qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a deserializer input and wire
xme_dn    e_dum e_q vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ same load on q as on qb
xme_dp    e_dum e_q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same load on q as on qb

* ----------------------------------------------------------------------------
* Odd StrongARM
* ----------------------------------------------------------------------------

xmo_tail  o_tail cko vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ triode switch, W 16 against the drawn wire, 15 ps faster and 20 ps more loop slack at ss than W 12
xmo_in    o_xm din o_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W 8 L 0.3 in two fingers, Vt sigma 2.2 mV a device
xmo_ref   o_xp vref o_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xmo_in
xmo_nm    o_outm o_outp o_xm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ regeneration, W 3 against about 9 fF of drawn wire on each output
xmo_np    o_outp o_outm o_xp vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to xmo_nm
xmo_pm    o_outm o_outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ restores the losing output, L 0.3 cut the split at code 0 from 3.5 to 2 mV at ss
xmo_pp    o_outp o_outm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xmo_pm
xmo_rom   o_outm cko vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 244 uA at ss (kit table) restores output, x node and tail within the reset phase, 0.84 um did not
xmo_rop   o_outp cko vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 244 uA at ss (kit table) restores output, x node and tail within the reset phase, 0.84 um did not
xmo_rxm   o_xm cko vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries no tap current, only the precharge, as wide as the output reset
xmo_rxp   o_xp cko vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries no tap current, only the precharge, as wide as the output reset

* Odd tap pair, gates switched by the even latch
xmo_tapm  o_xm o_gm o_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the input width in one 4 um finger, L 0.25 for 82 mV at code 14 with the W 16 tail
xmo_tapp  o_xp o_gp o_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xmo_tapm
xmo_gph   o_gp e_qb taph vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taph while e_q is 1, W 3 gave 12 mV more tap and 24 ps less loop slack at ss
xmo_gpl   o_gp e_q  tapl vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tapl while e_q is 0
xmo_gmh   o_gm e_q  taph vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taph while e_q is 0
xmo_gml   o_gm e_qb tapl vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tapl while e_q is 1

* Odd output inverters
xmo_ism   o_set o_outm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same light load in every state
xmo_isp   o_set o_outm vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ W 6 raises the switching point, so set rises early in the output's fall, 12 ps more loop slack at ss than W 4.5
xmo_irm   o_rst o_outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same light load in every state
xmo_irp   o_rst o_outp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ W 6 raises the switching point, so rst rises early in the output's fall, 12 ps more loop slack at ss than W 4.5

* Odd SR latch
xmo_s1    o_qb o_set vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ clears qb in one stage against the drawn wire on qb
xmo_s2    o_qb o_q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hold pull-down, W 1 loads the rising q and qb least, 4 ps more loop slack at ss than W 1.5
xmo_s3    o_s4 o_q vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ series pull-up, W 14 for the 30 fF of q and qb that run to both mirrored halves, W 8 missed the loop slack at ss by 34 ps
xmo_s4    o_qb o_set o_s4 vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ series pull-up, W 14 for the 30 fF of q and qb that run to both mirrored halves, W 8 missed the loop slack at ss by 34 ps
xmo_r1    o_q o_rst vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ clears q in one stage against the drawn wire on q
xmo_r2    o_q o_qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hold pull-down, W 1 loads the rising q and qb least, 4 ps more loop slack at ss than W 1.5
xmo_r3    o_r4 o_qb vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ series pull-up, W 14 for the 30 fF of q and qb that run to both mirrored halves, W 8 missed the loop slack at ss by 34 ps
xmo_r4    o_q o_rst o_r4 vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ series pull-up, W 14 for the 30 fF of q and qb that run to both mirrored halves, W 8 missed the loop slack at ss by 34 ps

* Odd output buffer and balancing load
xmo_bn    do o_qb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ drives a deserializer input and wire
xmo_bp    do o_qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a deserializer input and wire
xmo_dn    o_dum o_q vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ same load on q as on qb
xmo_dp    o_dum o_q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same load on q as on qb

.ends stelpa_slicer_pair
