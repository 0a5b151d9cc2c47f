* ============================================================================
* stelpa_poddrv.spice  40 ohm POD driver with sequenced legs
* ============================================================================

.subckt stelpa_poddrv pu pdn pad vddq vss

* ----------------------------------------------------------------------------
* Pull-up, three legs on one gate
* ----------------------------------------------------------------------------
* Each leg is about 120 ohm at tt, 90 ohm of it in head-heavy poly, which
* keeps the leg linear between the pad levels and its spread over the
* corners near x0.86 to x1.15.
xmpu1  npu1   gpu    vddq   vddq   sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=24 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 120 um, about 30 ohm at the pad levels
xmpu2  npu2   gpu    vddq   vddq   sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=24 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as leg 1
xmpu3  npu3   gpu    vddq   vddq   sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=24 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as leg 1
xrpu1  pad    npu1   vss    sky130_fd_pr__res_high_po_5p73 l=0.3                                          $ 90 ohm, two thirds head
xrpu2  pad    npu2   vss    sky130_fd_pr__res_high_po_5p73 l=0.3                                          $ as leg 1
xrpu3  pad    npu3   vss    sky130_fd_pr__res_high_po_5p73 l=0.3                                          $ as leg 1

* ----------------------------------------------------------------------------
* Pull-down, legs A, B and D in weights 1, 2 and 4
* ----------------------------------------------------------------------------
* A unit leg is 276 ohm at tt and seven units make 40 ohm. Poly carries
* nine tenths of each leg, because the NMOS spreads x0.75 to x1.26 over the
* corners and the head-heavy poly only x0.86 to x1.16. Leg D carries four
* of the seven units, so legs A and B alone hold a falling pad above its
* 20% level even at ff, where the termination is 50 ohm. Both edges then
* span the whole leg sequence at every corner: a falling pad ends on the
* leg D turn-on and a rising pad starts on the leg D release and ends on
* the pull-up.
xmda   npda   gpda   vss    vss    sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=7 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 35 um, 22 ohm linear
xmdb   npdb   gpdb   vss    vss    sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=14 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ two units
xmdd   npdd   gpdd   vss    vss    sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=28 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ four units
xrda1  pad    npda   vss    sky130_fd_pr__res_high_po_2p85 l=0.97                                         $ 254 ohm, sets the unit leg
xrdb1  pad    npdb   vss    sky130_fd_pr__res_high_po_2p85 l=0.97                                         $ as unit 1
xrdb2  pad    npdb   vss    sky130_fd_pr__res_high_po_2p85 l=0.97                                         $ as unit 1
xrdd1  pad    npdd   vss    sky130_fd_pr__res_high_po_2p85 l=0.97                                         $ as unit 1
xrdd2  pad    npdd   vss    sky130_fd_pr__res_high_po_2p85 l=0.97                                         $ as unit 1
xrdd3  pad    npdd   vss    sky130_fd_pr__res_high_po_2p85 l=0.97                                         $ as unit 1
xrdd4  pad    npdd   vss    sky130_fd_pr__res_high_po_2p85 l=0.97                                         $ as unit 1

* ----------------------------------------------------------------------------
* Leg sequence
* ----------------------------------------------------------------------------
* pdn and pu are the early and late taps from the predriver, and both are
* high while the pull-down is asked for. Leg D is on only while both are,
* and leg A while pu is, or while pdn is once the pull-up is off, so A is
* the last leg off. Leg B follows pdn through its own delay. The pull-up is
* the last to turn on and the first to let go, and legs A and B turn on
* only once its gate is high.

* Pull-up gate
* The NAND waits for the leg A gate only. Leg B lets go on its own delay,
* 60 ps ahead of the pull-up gate at ss, but at ff with 105 C and 1.71 V
* its gate is still at 0.6 V as the pull-up starts to conduct, so a wider
* NAND or a slower leg B release shows up first as crowbar current there.
xmnpi  pdb    pdn    vss    vss    sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fan-out 5 into the pull-up gate NAND
xmppi  pdb    pdn    vddq   vddq   sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as above
xmgun1 gpu    lga    ngu    vss    sky130_fd_pr__nfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ 2-stack onto 530 um of gate, pull-up on within 450 ps at ss
xmgun2 ngu    pdb    vss    vss    sky130_fd_pr__nfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ as above
xmgup1 gpu    pdb    vddq   vddq   sky130_fd_pr__pfet_01v8 w=160 l=0.15 ad=46.4 as=46.4 pd=320.6 ps=320.6 $ pull-up off within 75 ps of pdb, before any leg turns on
xmgup2 gpu    lga    vddq   vddq   sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ holds the pull-up off while leg A is on

* Leg A
xmlan1 lga    pdn    nla    vss    sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 2-stack, leg A on within 150 ps of the pull-up off at ss
xmlan2 nla    gpu    vss    vss    sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as above
xmlan3 lga    pu     vss    vss    sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ holds leg A on until the late tap
xmlap1 nlap   pdn    vddq   vddq   sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6 $ 2-stack, lga rises 50 ps after the late tap at ss
xmlap2 nlap   gpu    vddq   vddq   sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6 $ as above
xmlap3 lga    pu     nlap   vddq   sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6 $ as above
xmnga  gpda   lga    vss    vss    sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ drives the 35 um leg A gate, off before gpu falls
xmpga  gpda   lga    vddq   vddq   sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as above

* Leg B
xmnb1  lb1    pdn    vss    vss    sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ leg B turn-on
xmpb1  lb1    pdn    vddq   vddq   sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ weak, delays the leg B release
xrb    lb1    lb2    vss    sky130_fd_pr__res_high_po_0p35 l=0.2                                           $ delays lb2 with the gate load below
xmngb  gpdb   lb2    vss    vss    sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ drives the 70 um leg B gate, off 60 ps before the pull-up gate at ss
xmngb2 gpdb   gpub   vss    vss    sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ holds leg B off while the pull-up is on
xmpgb  ngb    lb2    vddq   vddq   sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 2-stack, turns on once the pull-up is off
xmpgb2 gpdb   gpub   ngb    vddq   sky130_fd_pr__pfet_01v8 w=72 l=0.15 ad=20.88 as=20.88 pd=144.6 ps=144.6 $ as above
xmnpo  gpub   gpu    vss    vss    sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58    $ interlock to leg B, drives the 72 um PMOS within 40 ps
xmppo  gpub   gpu    vddq   vddq   sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ as above

* Leg D
xmldn1 lgd    pdn    nld    vss    sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2-stack, fan-out 3 into the leg D gate driver
xmldn2 nld    pu     vss    vss    sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as above
xmldp1 lgd    pdn    vddq   vddq   sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ first leg off, starts the rising pad early
xmldp2 lgd    pu     vddq   vddq   sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ late tap side
xmngd  gpdd   lgd    vss    vss    sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ drives the 140 um leg D gate, released quickly
xmpgd  gpdd   lgd    vddq   vddq   sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ turns leg D on slowly, sets the falling edge

* ----------------------------------------------------------------------------
* Wire loads, 0.1 fF/um
* ----------------------------------------------------------------------------
cw_pad  pad  vss 15f
cw_gpu  gpu  vss 10f
cw_pu   pu   vss 5f
cw_pdn  pdn  vss 5f
cw_pdb  pdb  vss 3f
cw_lga  lga  vss 2f
cw_gpub gpub vss 2f
cw_lgd  lgd  vss 2f
cw_lb2  lb2  vss 2f
cw_gpda gpda vss 3f
cw_gpdb gpdb vss 5f
cw_gpdd gpdd vss 5f

.ends stelpa_poddrv
