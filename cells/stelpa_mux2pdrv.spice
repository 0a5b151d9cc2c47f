* ============================================================================
* stelpa_mux2pdrv.spice  Half-rate 2:1 mux and split POD predriver
* ============================================================================

.subckt stelpa_mux2pdrv de do ck800 ck800b pu pdn ibias vdd vddq vss

* ----------------------------------------------------------------------------
* Half-rate mux, AOI22
* ----------------------------------------------------------------------------
* The clock devices sit next to the output so that the data node below
* them is already settled when the clock edge arrives. The PMOS are three
* times the NMOS, which keeps sel's high time within 16 ps of a UI over
* the corners and supplies, so the pad's duty depends on the driver.
xmna1  selb   ck800  nsa    vss    sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ 2-stack
xmna2  nsa    de     vss    vss    sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ as above
xmnb1  selb   ck800b nsb    vss    sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ as above
xmnb2  nsb    do     vss    vss    sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ as above
xmpa1  nsp    ck800  vdd    vdd    sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ 3 times the NMOS
xmpa2  nsp    de     vdd    vdd    sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ as above
xmpb1  selb   ck800b nsp    vdd    sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ as above
xmpb2  selb   do     nsp    vdd    sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ as above

* Selected data, true polarity
xmnx   sel    selb   vss    vss    sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ fan-out 3 into the early tap and the step switches
xmpx   sel    selb   vdd    vdd    sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as above

* ----------------------------------------------------------------------------
* Early and late taps
* ----------------------------------------------------------------------------
* pdn and pu both carry the inverse of the data. pdn is the early tap of
* the driver's leg sequence and pu the late one, one delay step later.
xmnd   pdn    sel    vss    vss    sky130_fd_pr__nfet_01v8 w=23 l=0.15 ad=6.67 as=6.67 pd=46.58 ps=46.58   $ 300 um of driver gate, early leg D release
xmpd   pdn    sel    vddq   vddq   sky130_fd_pr__pfet_01v8 w=33 l=0.15 ad=9.57 as=9.57 pd=66.58 ps=66.58 $ weak, holds the pad high time within 20 ps

* Delay step
* A node discharged or charged by mirrors of the lane's 50 uA bias, so the
* step is set by the bias and a gate capacitance rather than by the kit
* MOS corner. From pdn to pu it takes 126 ps for rising data and 262 ps for
* falling data at tt, 107 and 220 ps at ff, and 136 and 289 ps at ss. The
* rising step releases legs A and B and then the pull-up. It sets both the
* rising edge, which must stay above 150 ps at ff, and the pull-up turn-on,
* which must stay within 450 ps at ss with -20 C, and has only a few ps of
* room at either end. The falling step turns leg D on, which ends the
* falling pad edge, so it is longer. The switch kicks nbias up, so xmns
* carries more than its 200 uA copy over the ramp. ibias takes a sink of
* 50 uA from stelpa_bias.
xmbp   ibias  ibias  vddq   vddq   sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58    $ 2.5 uA/um, gm/ID 10, pfet tt table; 0.64 V on the bias output at tt
xmbm   nbias  ibias  vddq   vddq   sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58    $ copy of xmbp, 1:1 into the NMOS diode
xmbn   nbias  nbias  vss    vss    sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58    $ 5 uA/um, gm/ID 12, nfet tt table
xmns   nsn    nbias  vss    vss    sky130_fd_pr__nfet_01v8 w=13.5 l=0.5 m=3 ad=3.915 as=3.915 pd=27.58 ps=27.58 $ x4.05, sets the step for rising data
xmnt   dly    sel    nsn    vss    sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ switch, leaves the mirror in saturation
xmps   nsp2   ibias  vddq   vddq   sky130_fd_pr__pfet_01v8 w=22 l=0.5 m=2 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ x2.2, 110 uA, sets the step for falling data
xmpt   dly    sel    nsp2   vddq   sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ switch
xmct   vss    dly    vss    vss    sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ 17 fF, gate capacitance spreads least

* Late tap
xmnr   dlyb   dly    vss    vss    sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58    $ restores the ramp, 18 um of gate on the step
xmpr   dlyb   dly    vddq   vddq   sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58    $ as above
xmnu   pu     dlyb   vss    vss    sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 160 um of driver gate, fast late tap for rising data
xmpu   pu     dlyb   vddq   vddq   sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ slower for falling data, holds leg D late

* ----------------------------------------------------------------------------
* Wire loads, 0.1 fF/um
* ----------------------------------------------------------------------------
cw_selb selb vss 3f
cw_sel  sel  vss 5f
cw_dly  dly  vss 2f
cw_dlyb dlyb vss 2f
cw_ibias ibias vss 20f   $ 200 um from stelpa_bias

.ends stelpa_mux2pdrv
