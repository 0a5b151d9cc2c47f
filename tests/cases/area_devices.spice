* ============================================================================
* area_devices.spice  One of each kit device with a known area
* ============================================================================

.subckt area_devices a b vdd vss

* MOS with a multiplier
xm1   a  b  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Poly resistors
xr1   a  b  vss     sky130_fd_pr__res_high_po_0p35 l=10
xr2   a  b  vss     sky130_fd_pr__res_high_po w=2.85 l=3
xr3   a  b          sky130_fd_pr__res_generic_po
+ w=1 l=5

* MIM capacitor
xc1   a  vss        sky130_fd_pr__cap_mim_m3_1 w=10 l=5 m=2 mf=2

* Wire load
cw_a  a  vss 5f

.ends area_devices
