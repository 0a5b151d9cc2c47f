* ============================================================================
* area_garbled.spice  A transistor whose width is not a number
* ============================================================================

.subckt area_garbled a b vss
xm1   a  b  vss vss sky130_fd_pr__nfet_01v8 w=2u5 l=0.15 ad=0.58 as=0.58
.ends area_garbled
