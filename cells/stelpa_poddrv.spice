* ============================================================================
* stelpa_poddrv.spice  40 ohm POD driver with staggered pull-down legs
* ============================================================================

.subckt stelpa_poddrv pu pdn pad vddq vss

* ----------------------------------------------------------------------------
* Pull-up, three legs
* ----------------------------------------------------------------------------
* pu is active-low. Each leg is about 120 ohm at tt, 90 ohm of it in
* head-heavy poly, which keeps the leg linear between the pad levels and
* its spread over the corners near x0.86 to x1.15.
xmpu1  npu1   gpu    vddq   vddq   sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=24 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 120 um, about 30 ohm at the pad levels, pfet tt check
xmpu2  npu2   gpu    vddq   vddq   sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=24 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ as leg 1
xmpu3  npu3   gpu    vddq   vddq   sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=24 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ as leg 1
xrpu1  pad    npu1   vss    sky130_fd_pr__res_high_po_5p73 l=0.3                                          $ 90 ohm, two thirds head
xrpu2  pad    npu2   vss    sky130_fd_pr__res_high_po_5p73 l=0.3                                          $ as leg 1
xrpu3  pad    npu3   vss    sky130_fd_pr__res_high_po_5p73 l=0.3                                          $ as leg 1

* Pull-up gate, interlocked
* gpu goes low only when pu asks for it and the last pull-down leg to
* release (leg A) is already off, so the pull-up never fights the pull-down.
xmon1  nor    pu     vss    vss    sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 180 fF of inverter input in 25 ps
xmon2  nor    gpda   vss    vss    sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ as above
xmop1  nnor   pu     vddq   vddq   sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58  $ 2-stack, eight times the NMOS
xmop2  nor    gpda   nnor   vddq   sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58  $ as above
xmng   gpu    nor    vss    vss    sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 600 fF of gate in about 40 ps
xmpg   gpu    nor    vddq   vddq   sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ as above

* ----------------------------------------------------------------------------
* Pull-down, legs A to D in weights 1, 1, 2 and 3
* ----------------------------------------------------------------------------
* A unit leg is 276 ohm at tt, poly for nine tenths of it, because the NMOS
* spreads x0.75 to x1.26 over the corners and the head-heavy poly only x0.86
* to x1.16.
xmda   npda   gpda   vss    vss    sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=7 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 35 um, 22 ohm linear, nfet tt check
xmdb   npdb   gpdb   vss    vss    sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=7 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ as leg A
xmdc   npdc   gpdc   vss    vss    sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=14 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ two units
xmdd   npdd   gpdd   vss    vss    sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=21 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ three units
xrda1  pad    npda   vss    sky130_fd_pr__res_high_po_2p85 l=0.97                                         $ 254 ohm, sets the unit leg
xrdb1  pad    npdb   vss    sky130_fd_pr__res_high_po_2p85 l=0.97                                         $ as unit 1
xrdc1  pad    npdc   vss    sky130_fd_pr__res_high_po_2p85 l=0.97                                         $ as unit 1
xrdc2  pad    npdc   vss    sky130_fd_pr__res_high_po_2p85 l=0.97                                         $ as unit 1
xrdd1  pad    npdd   vss    sky130_fd_pr__res_high_po_2p85 l=0.97                                         $ as unit 1
xrdd2  pad    npdd   vss    sky130_fd_pr__res_high_po_2p85 l=0.97                                         $ as unit 1
xrdd3  pad    npdd   vss    sky130_fd_pr__res_high_po_2p85 l=0.97                                         $ as unit 1

* ----------------------------------------------------------------------------
* Slew control
* ----------------------------------------------------------------------------
* The pad edge is the spread of the leg switching times. Legs switch on in
* the order A B C D and off in the order D C B A, which keeps the pad eye
* centred, because a POD pad crosses its middle when a third of the
* pull-down conductance is on but only once three quarters of it are off.
* The small legs also start and finish each edge, so the 20 to 80% time
* varies less with the pad levels of the corner.

* Delay line input, after the pull-up is off
xmin1  nin    pdn    nin1   vss    sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 2-stack, fan-out 3
xmin2  nin1   gpu    vss    vss    sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ as above
xmip1  nin    pdn    vddq   vddq   sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ as above
xmip2  nin    gpu    vddq   vddq   sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ as above
xmnt0  tap0   nin    vss    vss    sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 60 fF of tap load in 15 ps
xmpt0  tap0   nin    vddq   vddq   sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ as above

* Delay steps
* Each step is two inverters with kit poly and a MOS load between them. A
* leg turn-on passes through 530 ohm and a leg release through its own
* 320 ohm. The poly body spreads only x1.39 from ff to ss against x1.7 for
* the inverters, so the extra poly narrows the corner spread of the falling
* edge. The release stays short because the ff rising edge is set by the
* release alone.
xmnd1  ddl1   tap0   vss    vss    sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ small next to the resistor
xmpd1  dup1   tap0   vddq   vddq   sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ as above
xrdl1  ddl1   hdl1   vss    sky130_fd_pr__res_high_po_1p41 l=1.1                                          $ 530 ohm, turn-on
xrup1  dup1   hdl1   vss    sky130_fd_pr__res_high_po_1p41 l=0.2                                          $ 320 ohm, release
xmc1   vss    hdl1   vss    vss    sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ 8 fF load capacitor
xmnb1  tap1   hdl1   vss    vss    sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 60 fF of tap load, threshold near VDDQ/2
xmpb1  tap1   hdl1   vddq   vddq   sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ as above

xmnd2  ddl2   tap1   vss    vss    sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ as step 1
xmpd2  dup2   tap1   vddq   vddq   sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ as above
xrdl2  ddl2   hdl2   vss    sky130_fd_pr__res_high_po_1p41 l=1.1                                          $ as step 1
xrup2  dup2   hdl2   vss    sky130_fd_pr__res_high_po_1p41 l=0.2                                          $ as step 1
xmc2   vss    hdl2   vss    vss    sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ as step 1
xmnb2  tap2   hdl2   vss    vss    sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ as step 1
xmpb2  tap2   hdl2   vddq   vddq   sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ as above

xmnd3  ddl3   tap2   vss    vss    sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ as step 1
xmpd3  dup3   tap2   vddq   vddq   sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ as above
xrdl3  ddl3   hdl3   vss    sky130_fd_pr__res_high_po_1p41 l=1.1                                          $ as step 1
xrup3  dup3   hdl3   vss    sky130_fd_pr__res_high_po_1p41 l=0.2                                          $ as step 1
xmc3   vss    hdl3   vss    vss    sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ as step 1
xmnb3  tap3   hdl3   vss    vss    sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ as step 1
xmpb3  tap3   hdl3   vddq   vddq   sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ as above

* Leg gate logic
* A and B are on from their own tap until the mirrored tap has fallen, C and
* D from their own tap while the mirrored tap is still high.
xmlan1 lga    tap0   vss    vss    sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ fan-out 3
xmlan2 lga    tap3   vss    vss    sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ as above
xmlap1 nla    tap0   vddq   vddq   sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 2-stack
xmlap2 lga    tap3   nla    vddq   sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ as above
xmlbn1 lgb    tap1   vss    vss    sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ fan-out 3
xmlbn2 lgb    tap2   vss    vss    sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ as above
xmlbp1 nlb    tap1   vddq   vddq   sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 2-stack
xmlbp2 lgb    tap2   nlb    vddq   sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ as above
xmlcn1 lgc    tap1   nlc    vss    sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ fan-out 4
xmlcn2 nlc    tap2   vss    vss    sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ 2-stack
xmlcp1 lgc    tap1   vddq   vddq   sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ as above
xmlcp2 lgc    tap2   vddq   vddq   sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ as above
xmldn1 lgd    tap0   nld    vss    sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ fast leg D turn-on ends the ss falling edge
xmldn2 nld    tap3   vss    vss    sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 2-stack
xmldp1 lgd    tap0   vddq   vddq   sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58  $ leg D release, trimmed for the ff rising edge
xmldp2 lgd    tap3   vddq   vddq   sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58  $ as above

* Leg gate drivers
xmnga  gpda   lga    vss    vss    sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ 75 fF of leg gate in about 30 ps
xmpga  gpda   lga    vddq   vddq   sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ as above
xmngb  gpdb   lgb    vss    vss    sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ as leg A
xmpgb  gpdb   lgb    vddq   vddq   sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ as above
xmngc  gpdc   lgc    vss    vss    sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 150 fF of leg gate in about 30 ps
xmpgc  gpdc   lgc    vddq   vddq   sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ as above
xmngd  gpdd   lgd    vss    vss    sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 260 fF of leg gate in about 30 ps
xmpgd  gpdd   lgd    vddq   vddq   sky130_fd_pr__pfet_01v8 w=72 l=0.15 ad=20.88 as=20.88 pd=144.58 ps=144.58  $ turn-on twice as fast as the release

* ----------------------------------------------------------------------------
* Wire loads, 0.1 fF/um
* ----------------------------------------------------------------------------
cw_pad  pad  vss 15f
cw_gpu  gpu  vss 10f
cw_nor  nor  vss 3f
cw_pu   pu   vss 5f
cw_pdn  pdn  vss 5f
cw_gpda gpda vss 3f
cw_gpdb gpdb vss 3f
cw_gpdc gpdc vss 5f
cw_gpdd gpdd vss 6f
cw_tap0 tap0 vss 4f
cw_tap1 tap1 vss 4f
cw_tap2 tap2 vss 4f
cw_tap3 tap3 vss 4f
cw_hdl1 hdl1 vss 2f
cw_hdl2 hdl2 vss 2f
cw_hdl3 hdl3 vss 2f
cw_dup1 dup1 vss 1f
cw_dup2 dup2 vss 1f
cw_dup3 dup3 vss 1f

.ends stelpa_poddrv
