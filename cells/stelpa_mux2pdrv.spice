* ============================================================================
* stelpa_mux2pdrv.spice  Half-rate 2:1 mux and split POD predriver
* ============================================================================

.subckt stelpa_mux2pdrv de do ck800 ck800b pu pdn vdd vddq vss

* ----------------------------------------------------------------------------
* Half-rate mux, AOI22
* ----------------------------------------------------------------------------
* The clock devices sit next to the output so that the data node below
* them is already settled when the clock edge arrives.
xmna1  selb   ck800  nsa    vss    sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ 2-stack, 20 fF of load in 30 ps
xmna2  nsa    de     vss    vss    sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ as above
xmnb1  selb   ck800b nsb    vss    sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ as above
xmnb2  nsb    do     vss    vss    sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ as above
xmpa1  nsp    ck800  vdd    vdd    sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ 2.5 times the NMOS, centres the high time of sel
xmpa2  nsp    de     vdd    vdd    sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ as above
xmpb1  selb   ck800b nsp    vdd    sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ as above
xmpb2  selb   do     nsp    vdd    sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ as above

* Selected data, true polarity
xmnx   sel    selb   vss    vss    sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ fan-out 4 into the two predriver inputs
xmpx   sel    selb   vdd    vdd    sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as above

* ----------------------------------------------------------------------------
* Early and late taps
* ----------------------------------------------------------------------------
* pdn and pu both carry the inverse of the data. pdn is the early tap of
* the driver's leg sequence and pu the late one, one delay step later.
xmnd   pdn    sel    vss    vss    sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ 250 fF of driver logic
xmpd   pdn    sel    vddq   vddq   sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as above

* Delay step
* Poly into gate capacitance, about 210 ps from pdn to pu for rising data
* and 290 ps for falling data at tt. The falling step is longer because
* the falling pad edge starts late, once the pull-up has let go. The step
* still moves x1.5 from ff to ss with its inverters.
xmnt   dly1   sel    vss    vss    sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ discharges the step for rising data
xmpt   dly1   sel    vddq   vddq   sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ weak, charges the step for falling data
xrt    dly1   dly    vss    sky130_fd_pr__res_high_po_0p35 l=2                                           $ 2.7 kohm
xmct   vss    dly    vss    vss    sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ 17 fF, gate capacitance spreads least

* Late tap
xmnr   dlyb   dly    vss    vss    sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ restores the ramp, small load on the step
xmpr   dlyb   dly    vddq   vddq   sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ as above
xmnu   pu     dlyb   vss    vss    sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 180 fF of driver logic
xmpu   pu     dlyb   vddq   vddq   sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as above

* ----------------------------------------------------------------------------
* Wire loads, 0.1 fF/um
* ----------------------------------------------------------------------------
cw_selb selb vss 3f
cw_sel  sel  vss 5f
cw_dly  dly  vss 2f
cw_dlyb dlyb vss 2f
cw_dly1 dly1 vss 1f

.ends stelpa_mux2pdrv
