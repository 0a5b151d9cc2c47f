* ============================================================================
* stelpa_tapdac.spice  5-bit binary current DAC for the DFE tap
* ============================================================================

.subckt stelpa_tapdac t0 t1 t2 t3 t4 ibias itap vdd vss

* ----------------------------------------------------------------------------
* Reference diode
* ----------------------------------------------------------------------------

xmref  ibias  ibias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=25 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 25 units of 2 uA share the 50 uA bias

* ----------------------------------------------------------------------------
* Binary current sources
* ----------------------------------------------------------------------------

xmsrc0 s0     ibias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one unit, 2 uA
xmsrc1 s1     ibias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two units, 4 uA
xmsrc2 s2     ibias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ four units, 8 uA
xmsrc3 s3     ibias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ eight units, 16 uA
xmsrc4 s4     ibias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ sixteen units, 32 uA

* ----------------------------------------------------------------------------
* Switches
* ----------------------------------------------------------------------------

xmsw0  itap   t0b    s0     vdd    sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=1 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ small drop at 2 uA, scaled with its source
xmsw1  itap   t1b    s1     vdd    sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=2 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ scaled with its source
xmsw2  itap   t2b    s2     vdd    sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=4 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ scaled with its source
xmsw3  itap   t3b    s3     vdd    sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=8 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ scaled with its source
xmsw4  itap   t4b    s4     vdd    sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=16 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ scaled with its source

* Code inverters
xmi0n  t0b    t0     vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static code, minimum size
xmi0p  t0b    t0     vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static code, minimum size
xmi1n  t1b    t1     vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static code, minimum size
xmi1p  t1b    t1     vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static code, minimum size
xmi2n  t2b    t2     vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static code, minimum size
xmi2p  t2b    t2     vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static code, minimum size
xmi3n  t3b    t3     vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static code, minimum size
xmi3p  t3b    t3     vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static code, minimum size
xmi4n  t4b    t4     vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static code, minimum size
xmi4p  t4b    t4     vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static code, minimum size

* ----------------------------------------------------------------------------
* Estimated wire loads, 0.1 fF/um
* ----------------------------------------------------------------------------

cw_ibias ibias vss 3f
cw_itap  itap  vss 5f

.ends stelpa_tapdac
