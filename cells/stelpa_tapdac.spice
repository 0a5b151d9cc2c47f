* ============================================================================
* stelpa_tapdac.spice  5-bit ratio-metric tap voltage DAC
* ============================================================================

.subckt stelpa_tapdac t0 t1 t2 t3 t4 taph tapl vdd vddq vss

* ----------------------------------------------------------------------------
* Code inverters on VDDQ
* ----------------------------------------------------------------------------

* The bits arrive at VDD levels from the register drivers, and VDD and VDDQ
* share one tolerance, so the inverters run on VDDQ and the vdd pin carries
* no current. Each inverter drives its ladder arm to VDDQ while its bit is 0.
xmi0n  b0     t0     vss    vss    sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ 0.3 kohm, 1.5% of a ladder arm
xmi0p  b0     t0     vddq   vddq   sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ 0.4 kohm, carries the arm at code 0
xmi1n  b1     t1     vss    vss    sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ as xmi0n
xmi1p  b1     t1     vddq   vddq   sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ as xmi0p
xmi2n  b2     t2     vss    vss    sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ as xmi0n
xmi2p  b2     t2     vddq   vddq   sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ as xmi0p
xmi3n  b3     t3     vss    vss    sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ as xmi0n
xmi3p  b3     t3     vddq   vddq   sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ as xmi0p
xmi4n  b4     t4     vss    vss    sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ as xmi0n
xmi4p  b4     t4     vddq   vddq   sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ as xmi0p

* ----------------------------------------------------------------------------
* R-2R ladder
* ----------------------------------------------------------------------------

* Every resistor of the cell is one unit stripe of res_high_po, 0.35 um wide
* and 22 um long (about 20 kohm at tt with its head), or several units in
* parallel, so every ratio holds at each corner and temperature. The 2R arms
* are single units and the R links two units in parallel, and mult gives each
* group of parallel units the mismatch of its area. The termination goes to
* VDDQ, so the ladder leaves VDDQ times (32 - code)/32 behind half a unit at
* tapl.
xr0    b0     n0     vss    sky130_fd_pr__res_high_po w=0.35 l=22                  $ 2R arm, LSB
xrt    n0     vddq   vss    sky130_fd_pr__res_high_po w=0.35 l=22                  $ 2R termination
xs0    n0     n1     vss    sky130_fd_pr__res_high_po w=0.35 l=22 m=2 mult=2       $ R link
xr1    b1     n1     vss    sky130_fd_pr__res_high_po w=0.35 l=22                  $ 2R arm
xs1    n1     n2     vss    sky130_fd_pr__res_high_po w=0.35 l=22 m=2 mult=2       $ R link
xr2    b2     n2     vss    sky130_fd_pr__res_high_po w=0.35 l=22                  $ 2R arm
xs2    n2     n3     vss    sky130_fd_pr__res_high_po w=0.35 l=22 m=2 mult=2       $ R link
xr3    b3     n3     vss    sky130_fd_pr__res_high_po w=0.35 l=22                  $ 2R arm
xs3    n3     tapl   vss    sky130_fd_pr__res_high_po w=0.35 l=22 m=2 mult=2       $ R link
xr4    b4     tapl   vss    sky130_fd_pr__res_high_po w=0.35 l=22                  $ 2R arm, MSB

* ----------------------------------------------------------------------------
* Output dividers
* ----------------------------------------------------------------------------

* tapl sums the ladder (2 unit conductances) with 8 units to VDDQ and 2 to
* VSS, so it runs from 5/6 VDDQ at code 0 down by VDDQ times code/192. taph
* is the same divider with the ladder's share tied to VDDQ, and both leave a
* twelfth of a unit (1.7 kohm) as their source resistance. The levels sit
* above the slicer's input common mode because the clocked tail pulls the
* tap gates down by about 0.2 V while the slicer integrates.
xrla   vddq   tapl   vss    sky130_fd_pr__res_high_po w=0.35 l=22 m=8 mult=8       $ 8 units to VDDQ
xrlb   tapl   vss    vss    sky130_fd_pr__res_high_po w=0.35 l=22 m=2 mult=2       $ 2 units to VSS
xrha   vddq   taph   vss    sky130_fd_pr__res_high_po w=0.35 l=22 m=8 mult=8       $ as xrla
xrhb   taph   vss    vss    sky130_fd_pr__res_high_po w=0.35 l=22 m=2 mult=2       $ as xrlb
xrhc   taph   nhc    vss    sky130_fd_pr__res_high_po w=0.35 l=22 m=2 mult=2       $ the ladder's share at code 0

* At code 0 the ladder reaches VDDQ through the inverter PMOS, which add about
* a third of one on resistance to its half unit. This device adds the same
* to the ladder's share of taph, so taph and tapl stay equal at code 0 and
* the slicers see no residual tap.
xmhc   nhc    vss    vddq   vddq   sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=3 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ three inverter PMOS in parallel

* ----------------------------------------------------------------------------
* Decoupling
* ----------------------------------------------------------------------------

* Each decision of a slicer swaps the other slicer's tap gates between the two
* levels, which moves about 2 fC from taph into tapl at the training code.
* The capacitor between them holds the step of taph - tapl near 1 mV, and
* the grounded ones hold the common mode against the tap pairs' gate kick.
xcd    taph   tapl   sky130_fd_pr__cap_mim_m3_1 w=25 l=25                      $ 1.25 pF across the pair
xcth   taph   vss    sky130_fd_pr__cap_mim_m3_1 w=15 l=15                      $ 0.45 pF
xctl   tapl   vss    sky130_fd_pr__cap_mim_m3_1 w=15 l=15                      $ 0.45 pF

* ----------------------------------------------------------------------------
* Estimated wire loads, 0.1 fF/um
* ----------------------------------------------------------------------------

cw_taph taph vss 10f
cw_tapl tapl vss 10f

.ends stelpa_tapdac
