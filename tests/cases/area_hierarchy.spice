* ============================================================================
* area_hierarchy.spice  A parent with two instances of one leaf
* ============================================================================

.subckt area_parent in out vdd vss
xleft   in  mid  vdd vss area_leaf
xright  mid out  vdd vss area_leaf
xp      out in   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends area_parent

.subckt area_leaf a y vdd vss
xn      y   a    vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends area_leaf
