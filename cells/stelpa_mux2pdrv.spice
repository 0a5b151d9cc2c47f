* ============================================================================
* stelpa_mux2pdrv.spice  Half-rate 2:1 mux and split POD predriver
* ============================================================================

.subckt stelpa_mux2pdrv de do ck800 ck800b pu pdn vdd vddq vss

* ----------------------------------------------------------------------------
* Half-rate mux, AOI22
* ----------------------------------------------------------------------------
* The clock devices sit next to the output so that the data node below
* them is already settled when the clock edge arrives.
xmna1  selb   ck800  nsa    vss    sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ 2-stack, 20 fF of load in 30 ps
xmna2  nsa    de     vss    vss    sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ as above
xmnb1  selb   ck800b nsb    vss    sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ as above
xmnb2  nsb    do     vss    vss    sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ as above
xmpa1  nsp    ck800  vdd    vdd    sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ twice the NMOS for equal edges
xmpa2  nsp    de     vdd    vdd    sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ as above
xmpb1  selb   ck800b nsp    vdd    sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ as above
xmpb2  selb   do     nsp    vdd    sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ as above

* Selected data, true polarity
xmnx   sel    selb   vss    vss    sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ fan-out 5
xmpx   sel    selb   vdd    vdd    sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ as above

* ----------------------------------------------------------------------------
* Split predriver
* ----------------------------------------------------------------------------
* pu is active-low and pdn active-high, so both follow the inverse of the
* data. They are buffered apart so that each can be interlocked and slewed
* on its own in the driver.
xmnu   pu     sel    vss    vss    sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 120 fF of NOR input and wire
xmpu   pu     sel    vddq   vddq   sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ as above
xmnd   pdn    sel    vss    vss    sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ 30 fF of delay-line input, width centres the tt duty
xmpd   pdn    sel    vddq   vddq   sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ as above

* ----------------------------------------------------------------------------
* Wire loads, 0.1 fF/um
* ----------------------------------------------------------------------------
cw_selb selb vss 3f
cw_sel  sel  vss 5f

.ends stelpa_mux2pdrv
