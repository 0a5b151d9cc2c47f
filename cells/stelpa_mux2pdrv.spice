* ============================================================================
* stelpa_mux2pdrv.spice  Half-rate 2:1 mux and split POD predriver
* ============================================================================

.subckt stelpa_mux2pdrv de do ck800 ck800b pu pdn ibias vdd vddq vss

* ----------------------------------------------------------------------------
* Half-rate mux, AOI22
* ----------------------------------------------------------------------------
* The clock devices sit next to the output so that the data node below
* them is already settled when the clock edge arrives. The PMOS are six
* times the NMOS, so sel stays high 36 to 73 ps less than a UI in the 1010
* run. That offsets the driver, which holds the pad high 48 to 86 ps longer
* than sel, but the offset lives in VDD and the driver's share in VDDQ, so
* it holds only while the two supplies track.
xmna1  selb   ck800  nsa    vss    sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ 2-stack, slow selb fall shortens the sel high time
xmna2  nsa    de     vss    vss    sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ as above
xmnb1  selb   ck800b nsb    vss    sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ as above
xmnb2  nsb    do     vss    vss    sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ as above
xmpa1  nsp    ck800  vdd    vdd    sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ 6 times the NMOS, centres the pad high time
xmpa2  nsp    de     vdd    vdd    sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ as above
xmpb1  selb   ck800b nsp    vdd    sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ as above
xmpb2  selb   do     nsp    vdd    sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ as above

* Selected data, true polarity
xmnx   sel    selb   vss    vss    sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ fan-out 3 into the early tap and the step switches
xmpx   sel    selb   vdd    vdd    sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as above

* ----------------------------------------------------------------------------
* Early and late taps
* ----------------------------------------------------------------------------
* pdn and pu both carry the inverse of the data. pdn is the early tap of
* the driver's leg sequence and pu the late one, one delay step later.
xmnd   pdn    sel    vss    vss    sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ 250 um of driver gate
xmpd   pdn    sel    vddq   vddq   sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as above

* Delay step
* A node discharged or charged by mirrors of the lane's 50 uA bias, so the
* step is set by the bias and a gate capacitance rather than by the kit
* MOS corner. From pdn to pu it takes 185 ps for rising data and 300 ps for
* falling data at tt, 170 and 250 ps at ff, and 190 and 335 ps at ss. The
* rising step releases leg A and then the pull-up, so it is kept short for
* the pull-up turn-on. The falling step turns leg D on, which ends the
* falling pad edge, so it is longer. The switch kicks nbias up by about
* 60 mV, and xmns then carries up to 300 uA over the ramp against its
* 165 uA copy. ibias takes a sink of 50 uA from stelpa_bias.
xmbp   ibias  ibias  vddq   vddq   sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58    $ 2.5 uA/um, gm/ID 10, pfet tt table; 0.64 V on the bias output at tt
xmbm   nbias  ibias  vddq   vddq   sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58    $ copy of xmbp, 1:1 into the NMOS diode
xmbn   nbias  nbias  vss    vss    sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58    $ 5 uA/um, gm/ID 12, nfet tt table
xmns   nsn    nbias  vss    vss    sky130_fd_pr__nfet_01v8 w=11 l=0.5 m=3 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ x3.3, sets the step for rising data
xmnt   dly    sel    nsn    vss    sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ switch, leaves the mirror in saturation
xmps   nsp2   ibias  vddq   vddq   sky130_fd_pr__pfet_01v8 w=20 l=0.5 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ x2, 100 uA, sets the step for falling data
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
